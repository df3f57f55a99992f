* Hoalif channel under its sequencer

* supplies, the reference on a source of its own so that it is counted apart
VDD VDD 0 {vdd}
VDVDD DVDD 0 {vdd}
VREFSUP REFSUP 0 {vdd}

* channel, fixture and sequencer
XDUT VDD 0 IIP IIN IQP IQN OIP OIN OQP OQN VCM IREF EN HOLD hoalif_channel
XFIX 0 IIP IIN IQP IQN OIP OIN OQP OQN VCM hoalif_tb_fixture
XSEQ DVDD 0 CLK RSTN WAKE EN HOLD READY hoalif_seq_drive
VCLK CLK 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
VRSTN RSTN 0 pwl(0 0 0.3u 0 0.301u {vdd})
VWAKE WAKE 0 pwl(0 0 {wake_rise} 0 {wake_rise + 1n} {vdd} {wake_fall} {vdd} {wake_fall + 1n} 0)

* the chip's bias generator stays on through power-down; its output saturates
* within 0.1 V of its supply, so an open pin carries no current
BIREF REFSUP IREF i = {5u} * max(0, min(1, (v(REFSUP) - v(IREF)) / 0.1))
RREF REFSUP IREF 10meg
