* test input only: an ideal element current iu steered by its bit, and a bias cell of resistors,
* both with the nets that the static bench holds; test_static.tcl builds dac6 from them
.subckt ideal_element VDD VSS D IOUTP IOUTN iu=4u
bp IOUTP VSS i = v(D, VSS) > 0.5 * v(VDD, VSS) ? iu : 0
bn IOUTN VSS i = v(D, VSS) > 0.5 * v(VDD, VSS) ? 0 : iu
rdb DB VSS 1meg
rgp GP VSS 1meg
rgn GN VSS 1meg
rvx VX VSS 1meg
.ends
.subckt ideal_bias VDD VSS IREF VCAS VLOW
riref IREF VSS 100k
rvcas VCAS VSS 1meg
rvlow VLOW VSS 1meg
rr1 R1 VSS 1meg
rnref NREF VSS 1meg
rr2 R2 VSS 1meg
rnp NP VSS 1meg
rvla VLA VSS 1meg
rvlg VLG VSS 1meg
.ends
