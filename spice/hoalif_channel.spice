* Hoalif channel

* The blocks of the channel are kept in one file and included in each variant below,
* so that the variants cannot drift apart.

* The open channel keeps each booster output apart from its CG gate and each offset
* loop's sense input apart from its output, so that the stability testbench
* can break one loop at a time. hoalif_channel closes all of them.
.subckt hoalif_channel_open VDD VSS IIP IIN IQP IQN OIP OIN OQP OQN VCM IREF EN HOLD
+ GIP GIN GQP GQN BIP BIN BQP BQN EIP EIN EQP EQN
.include hoalif_channel_body.spice

* regulated load top, its sense input on its replica foot
XTOP VDD VSS VCM PB EN ENB FB VTOP FB REPLICA hoalif_top
.ends

* The same channel with the load-top regulator's sense input at the port SENSE and
* its replica foot at the port FB, so that the regulator testbench can break that loop.
.subckt hoalif_channel_regulator VDD VSS IIP IIN IQP IQN OIP OIN OQP OQN VCM IREF EN HOLD
+ GIP GIN GQP GQN BIP BIN BQP BQN EIP EIN EQP EQN SENSE FB
.include hoalif_channel_body.spice
XTOP VDD VSS VCM PB EN ENB SENSE VTOP FB REPLICA hoalif_top
.ends

.subckt hoalif_channel VDD VSS IIP IIN IQP IQN OIP OIN OQP OQN VCM IREF EN HOLD
XCORE VDD VSS IIP IIN IQP IQN OIP OIN OQP OQN VCM IREF EN HOLD
+ GIP GIN GQP GQN GIP GIN GQP GQN OIP OIN OQP OQN hoalif_channel_open
.ends
