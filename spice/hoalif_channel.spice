* Hoalif channel

* The open channel keeps each booster output apart from its CG gate and each offset
* loop's sense input apart from its output, so that the stability testbench
* can break one loop at a time. hoalif_channel closes all of them.
.subckt hoalif_channel_open VDD VSS IIP IIN IQP IQN OIP OIN OQP OQN VCM IREF EN HOLD
+ GIP GIN GQP GQN BIP BIN BQP BQN EIP EIN EQP EQN

* input devices
XQUAD OIP OIN OQP OQN GIP GIN GQP GQN IIP IIN IQP IQN VSS hoalif_input_quad

* boosters, all referenced to the follower mean less delta
XBIP VDD VSS REF IIP BIP PB ENB hoalif_booster
XBIN VDD VSS REF IIN BIN PB ENB hoalif_booster
XBQP VDD VSS REF IQP BQP PB ENB hoalif_booster
XBQN VDD VSS REF IQN BQN PB ENB hoalif_booster

* complex load
XLOAD VDD VSS OIP OIN OQP OQN IIP IIN IQP IQN REF VREP HOLDI HOLDB NB ENB hoalif_load

* offset loops, rotation from the other path's low-passed outputs
XOIP VDD VSS EIP OIP VCM LQP LQN LIP IIP NBO PRE HOLDI HOLDB ENB hoalif_offset_loop
XOIN VDD VSS EIN OIN VCM LQN LQP LIN IIN NBO PRE HOLDI HOLDB ENB hoalif_offset_loop
XOQP VDD VSS EQP OQP VCM LIN LIP LQP IQP NBO PRE HOLDI HOLDB ENB hoalif_offset_loop
XOQN VDD VSS EQN OQN VCM LIP LIN LQN IQN NBO PRE HOLDI HOLDB ENB hoalif_offset_loop

* bias and control, the preset replica's R_L from VDD until the load gets its own top
XBIAS VDD VSS IREF EN HOLDI VCM VDD PRE NB PB NBO VREP PRE ENB HOLDB IIP IIN IQP IQN hoalif_bias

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
CWHOLDI HOLDI VSS 50f
.ends

.subckt hoalif_channel VDD VSS IIP IIN IQP IQN OIP OIN OQP OQN VCM IREF EN HOLD
XCORE VDD VSS IIP IIN IQP IQN OIP OIN OQP OQN VCM IREF EN HOLD
+ GIP GIN GQP GQN GIP GIN GQP GQN OIP OIN OQP OQN hoalif_channel_open
.ends
