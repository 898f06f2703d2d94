* The cells of bench comp
* latch_comp
.subckt latch_comp inp inn lat rst tp0 tp1 tp2 tp3 tp4 tn0 tn1 tn2 tn3 tn4 half dout vdd vss
XMtail tail lat vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XMinp xp inp tail vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=3 nf=1 mult=1 m=1
XMinn xn inn tail vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=3 nf=1 mult=1 m=1
XMcna oa ob xp vss sky130_fd_pr__nfet_01v8 l=0.3 w=2 nf=1 mult=1 m=1
XMcnb ob oa xn vss sky130_fd_pr__nfet_01v8 l=0.3 w=2 nf=1 mult=1 m=1
.ends
