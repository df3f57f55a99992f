* Hoalif channel blocks

* input devices
XQUAD OIP OIN OQP OQN GIP GIN GQP GQN IIP IIN IQP IQN VSS hoalif_input_quad

* boosters, all referenced to the follower mean less delta
XBIP VDD VSS REF IIP BIP PB ENB hoalif_booster
XBIN VDD VSS REF IIN BIN PB ENB hoalif_booster
XBQP VDD VSS REF IQP BQP PB ENB hoalif_booster
XBQN VDD VSS REF IQN BQN PB ENB hoalif_booster

* complex load
XLOAD VDD VSS OIP OIN OQP OQN IIP IIN IQP IQN REF VREP HOLDI HOLDB NB ENB VTOP hoalif_load

* offset loops, rotation from the other path's low-passed outputs
XOIP VDD VSS EIP OIP VCM LQP LQN LIP IIP NBO PRE HOLDI HOLDB ENB hoalif_offset_loop
XOIN VDD VSS EIN OIN VCM LQN LQP LIN IIN NBO PRE HOLDI HOLDB ENB hoalif_offset_loop
XOQP VDD VSS EQP OQP VCM LIN LIP LQP IQP NBO PRE HOLDI HOLDB ENB hoalif_offset_loop
XOQN VDD VSS EQN OQN VCM LIP LIN LQN IQN NBO PRE HOLDI HOLDB ENB hoalif_offset_loop

* bias and control, the preset replica's R_L from the switched copy of the load's top
XBIAS VDD VSS IREF EN HOLDI VCM REPLICA PRE NB PB NBO VREP PRE ENB HOLDB IIP IIN IQP IQN hoalif_bias

* internal HOLD, the pin or a reference out of range
XWIN VDD VSS REF VREP PB EN ENB HOLD HOLDI hoalif_window

* estimated wire loads
CWREF REF VSS 60f
CWSIP IIP VSS 30f
CWSIN IIN VSS 30f
CWSQP IQP VSS 30f
CWSQN IQN VSS 30f
CWOIP OIP VSS 40f
CWOIN OIN VSS 40f
CWOQP OQP VSS 40f
CWOQN OQN VSS 40f
CWPB PB VSS 50f
CWNB NB VSS 50f
CWNBO NBO VSS 50f
CWPRE PRE VSS 50f
CWVTOP VTOP VSS 50f
CWREPLICA REPLICA VSS 30f
CWHOLDI HOLDI VSS 50f
CWHOLD HOLD VSS 20f
CWHOLDB HOLDB VSS 50f
CWENB ENB VSS 60f
CWVCM VCM VSS 60f
CWLIP LIP VSS 20f
CWLIN LIN VSS 20f
CWLQP LQP VSS 20f
CWLQN LQN VSS 20f
