* ptat: delta-VBE PTAT current reference for the wuchop chopper bias (sky130A, VDD 1.8 V)
*   ibias: nfet sink, Iout = 2 * VT*ln(8)/R1 = 1.00 uA at tt 27 C (0.77 uA at -40 C, 1.20 uA at 85 C)
*   Core: Q1 (x1) and Q2 (x8) fed by equal pfet currents; an nfet_01v8_lvt error amp forces
*   V(va) = V(vb) so that I*R1 = VT*ln(8).  Own supply current 1.75 uA (+1.00 uA output) at tt 27 C.
*   Pins: vdd vss ibias. R1: xhigh_po w=0.69 l=34.42 (3.1545 kOhm/um in ngspice, R1 = 108.6 kOhm).
*   Test fixture for lib/wuchop/corebench.tcl, drawn by hand apart from wuchop's sizer.
.subckt ptat vdd vss ibias
* core mirror: pfet_01v8 unit W=4 L=8 (0.25 uA/unit at 27 C)
XMP1 va vg vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 m=2 mult=2
XMP2 vb vg vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 m=2 mult=2
* bipolars (pins c b e): collector and base at vss; Q2 = 8 units around Q1 (3x3 common centroid)
XQ1 vss vss va sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
XQ2 vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=8 mult=8
XR1 vb ve2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=34.42
* error amp: nfet_01v8_lvt pair (wide, weak inversion, keeps the tail node high at 85 C; a larger
* pair (W=80) adds Cgd from vg back to va and rings: keep W=40 L=2),
* nfet tail from vn, pfet mirror load (diode on the vb side), output vg
XMN3 vg va vt vss sky130_fd_pr__nfet_01v8_lvt W=40 L=2 nf=4 m=1 mult=1
XMN4 vd vb vt vss sky130_fd_pr__nfet_01v8_lvt W=40 L=2 nf=4 m=1 mult=1
XMN5 vt vn vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 m=1 mult=1
XMP3 vd vd vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 m=1 mult=1
XMP4 vg vd vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 m=1 mult=1
* compensation: dominant pole at vg (~0.67 pF); bottom plate on vdd in layout
XCC vg vdd sky130_fd_pr__cap_mim_m3_1 W=18 L=18 m=1 mult=1
* output branch: 0.5 uA into an nfet diode, x2 nfet sink at ibias
XMP5 vn vg vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 m=2 mult=2
XMN6 vn vn vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 m=2 mult=2
XMN7 ibias vn vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 m=4 mult=4
* start-up: the pull-up stack (gate at vb, ~0.1 V in the zero state, ~VBE when running) lifts vs,
* MS1 pulls vg down; once vn rises MS3 holds vs near 0 (MS1 off). Steady cost: 22 nA tt, 61 nA ff 85 C.
XMS2A vs1 vb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 m=1 mult=1
XMS2B vs vb vs1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 m=1 mult=1
XMS3 vs vn vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 m=1 mult=1
XMS1 vg vs vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 m=1 mult=1
* simulator guard (no circuit function): off nfets whose n+ drain junctions tie vb, ve2, va to
* within a diode drop of vss, so the xhigh_po model's negative-R solution at -10 kV cannot exist
XMG1 vb vss vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 m=1 mult=1
XMG2 ve2 vss vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 m=1 mult=1
XMG3 va vss vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 m=1 mult=1
.ends ptat
