* cross-coupled quad

* 24 um / 0.15 um a device in 2 um fingers, every device written as the four units that
* the rows place apart, two in each row; the end dummies continue tail_a in the first
* row and tail_b in the second; sizes are in um without a suffix, because the kit's
* models set scale=1u
.subckt ccq lo_p lo_n tail_a tail_b out_p out_n vss
XMA1 out_p lo_p tail_a vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=3
XMA2 out_p lo_p tail_a vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=3
XMA3 out_p lo_p tail_a vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=3
XMA4 out_p lo_p tail_a vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=3
XMB1 out_n lo_n tail_a vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=3
XMB2 out_n lo_n tail_a vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=3
XMB3 out_n lo_n tail_a vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=3
XMB4 out_n lo_n tail_a vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=3
XMC1 out_n lo_p tail_b vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=3
XMC2 out_n lo_p tail_b vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=3
XMC3 out_n lo_p tail_b vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=3
XMC4 out_n lo_p tail_b vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=3
XMD1 out_p lo_n tail_b vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=3
XMD2 out_p lo_n tail_b vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=3
XMD3 out_p lo_n tail_b vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=3
XMD4 out_p lo_n tail_b vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=3
XME1 tail_a vss tail_a vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4
XME2 tail_b vss tail_b vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4
.ends

