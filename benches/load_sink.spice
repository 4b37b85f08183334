.subckt load_sink out ref vss
* long devices keep the mirror in weak inversion from 1 to 100 nA
xref ref ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xout out ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends
