* Hoalif testbench fixtures

* mixer source, ADC load and VCM reference
.subckt hoalif_tb_fixture VSS IIP IIN IQP IQN OIP OIN OQP OQN VCM
RSI IIP IIN 10k
CSIP IIP VSS 2p
CSIN IIN VSS 2p
RSQ IQP IQN 10k
CSQP IQP VSS 2p
CSQN IQN VSS 2p
XADCIP OIP VSS sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
XADCIN OIN VSS sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
XADCQP OQP VSS sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
XADCQN OQN VSS sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
VCMREF VCMSRC VSS 1.0
RCM VCMSRC VCM 10k
.ends

* static EN and HOLD through kit buffers
.subckt hoalif_tb_static DVDD VSS EN HOLD
VENI ENI VSS {vdd}
VHOLDI HOLDI VSS 0
XBEN ENI VSS VSS DVDD DVDD EN sky130_fd_sc_hd__buf_2
XBHOLD HOLDI VSS VSS DVDD DVDD HOLD sky130_fd_sc_hd__buf_2
.ends
