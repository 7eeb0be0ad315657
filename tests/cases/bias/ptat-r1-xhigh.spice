* An earlier design's PTAT as wuchop wrote it (commit a7f3e75): R1 4 x res_xhigh_po 0.69 x 34.44 um,
* 1 uA out; it relaxes at ~500 kHz after a fast power-up: the PTAT tests/test_size.tcl plants in
* place of the design's.
.subckt ptat vdd vss ibias
*.iopin vdd
*.iopin vss
*.iopin ibias
XMP1 va vg vdd vdd sky130_fd_pr__pfet_01v8 L=8.0000 W=4.0000 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMP2 vb vg vdd vdd sky130_fd_pr__pfet_01v8 L=8.0000 W=4.0000 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMP3 vd vd vdd vdd sky130_fd_pr__pfet_01v8 L=8.0000 W=4.0000 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMP4 vg vd vdd vdd sky130_fd_pr__pfet_01v8 L=8.0000 W=4.0000 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMP5 vn vg vdd vdd sky130_fd_pr__pfet_01v8 L=8.0000 W=4.0000 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMS2A vs1 vb vdd vdd sky130_fd_pr__pfet_01v8 L=20.0000 W=0.4200 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMS2B vs vb vs1 vdd sky130_fd_pr__pfet_01v8 L=20.0000 W=0.4200 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMN3 vg va vt vss sky130_fd_pr__nfet_01v8_lvt L=2.0000 W=40.0000 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMN4 vd vb vt vss sky130_fd_pr__nfet_01v8_lvt L=2.0000 W=40.0000 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMN5 vt vn vss vss sky130_fd_pr__nfet_01v8 L=8.0000 W=4.0000 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMN6 vn vn vss vss sky130_fd_pr__nfet_01v8 L=8.0000 W=4.0000 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMN7 ibias vn vss vss sky130_fd_pr__nfet_01v8 L=8.0000 W=32.0000 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMS3 vs vn vss vss sky130_fd_pr__nfet_01v8 L=1.0000 W=1.0000 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMS1 vg vs vss vss sky130_fd_pr__nfet_01v8 L=1.0000 W=0.4200 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMG1 vb vss vss vss sky130_fd_pr__nfet_01v8 L=0.5000 W=0.4200 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMG2 ve2 vss vss vss sky130_fd_pr__nfet_01v8 L=0.5000 W=0.4200 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMG3 va vss vss vss sky130_fd_pr__nfet_01v8 L=0.5000 W=0.4200 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XR1_1 vb_1 vb vss sky130_fd_pr__res_xhigh_po W=0.6900 L=34.4400 mult=1 m=1
XR1_2 vb_2 vb_1 vss sky130_fd_pr__res_xhigh_po W=0.6900 L=34.4400 mult=1 m=1
XR1_3 vb_3 vb_2 vss sky130_fd_pr__res_xhigh_po W=0.6900 L=34.4400 mult=1 m=1
XR1_4 ve2 vb_3 vss sky130_fd_pr__res_xhigh_po W=0.6900 L=34.4400 mult=1 m=1
XCC vg vdd sky130_fd_pr__cap_mim_m3_1 W=18.0000 L=18.0000 MF=1 m=1
XQ1 vss vss va sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
XQ2 vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=8 mult=8
.ends

