* Hoalif replica probes

* A replica probe is a device of the same size whose four terminals copy those
* of a channel device. An extracted cell renumbers its devices, so their own
* V_dsat cannot be named in the deck; the replica's is the same, because its
* size and terminal voltages are.
.subckt nfet_probe D G S B w=1 l=1 nf=1
ED copy_d 0 D 0 1
EG copy_g 0 G 0 1
ES copy_s 0 S 0 1
EB copy_b 0 B 0 1
XM copy_d copy_g copy_s copy_b sky130_fd_pr__nfet_01v8 W={w} L={l} nf={nf}
+ ad={int((nf+1)/2) * w/nf * 0.29} as={int((nf+2)/2) * w/nf * 0.29}
+ pd={2*int((nf+1)/2) * (w/nf + 0.29)} ps={2*int((nf+2)/2) * (w/nf + 0.29)}
.ends

.subckt pfet_probe D G S B w=1 l=1 nf=1
ED copy_d 0 D 0 1
EG copy_g 0 G 0 1
ES copy_s 0 S 0 1
EB copy_b 0 B 0 1
XM copy_d copy_g copy_s copy_b sky130_fd_pr__pfet_01v8 W={w} L={l} nf={nf}
+ ad={int((nf+1)/2) * w/nf * 0.29} as={int((nf+2)/2) * w/nf * 0.29}
+ pd={2*int((nf+1)/2) * (w/nf + 0.29)} ps={2*int((nf+2)/2) * (w/nf + 0.29)}
.ends

