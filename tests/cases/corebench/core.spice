* core: fully differential two-stage Miller core of the CCIA (kit devices and passives), sized
* and written by hand as a test fixture for lib/wuchop/corebench.tcl, apart from wuchop's sizer:
* tests/test_corebench.tcl derives its figures by hand from the values below.
* Instance names are those xschem will write. Signal path: inp -> XM1 (drain d1p, inverting)
* -> [d1p | g2p: the chopper's place] -> XM5 (gate g2p, drain outp, inverting).
* d1p/d1n (first-stage outputs) and g2p/g2n (second-stage inputs) are separate pins; a bench
* ties them (or breaks the loop there). The CMFB senses outp/outn inside the cell.
* W, L in um; nf fingers (pfet mirrors in 1 um fingers).
.subckt core vdd vss inp inn d1p d1n g2p g2n outp outn vocm ibias
* bias diode: takes the bias current out of ibias
XMB   ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=4 mult=1 m=1
* first stage: pfet tail, pfet pair (bulk at vdd), split nfet loads
XMT   tail  ibias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=16 nf=16 mult=1 m=1
XM1   d1p   inp   tail vdd sky130_fd_pr__pfet_01v8 L=4 W=80 nf=8 mult=1 m=1
XM2   d1n   inn   tail vdd sky130_fd_pr__pfet_01v8 L=4 W=80 nf=8 mult=1 m=1
XM3   d1p   nb    vss vss sky130_fd_pr__nfet_01v8 L=20 W=3 nf=3 mult=1 m=1
XM4   d1n   nb    vss vss sky130_fd_pr__nfet_01v8 L=20 W=3 nf=3 mult=1 m=1
XM3C  d1p   cmc   vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 mult=1 m=1
XM4C  d1n   cmc   vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 mult=1 m=1
* nfet bias of the fixed loads and the CMFB tails
XMPNB nb    ibias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 mult=1 m=1
XMNB  nb    nb    vss vss sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 mult=1 m=1
* second stage: nfet common source, pfet source
XM5   outp  g2p   vss vss sky130_fd_pr__nfet_01v8 L=8 W=1 nf=1 mult=1 m=1
XM6   outn  g2n   vss vss sky130_fd_pr__nfet_01v8 L=8 W=1 nf=1 mult=1 m=1
XM7   outp  ibias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=2 mult=1 m=1
XM8   outn  ibias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=2 mult=1 m=1
* Miller Cm (8 MiM units 30.5 x 30.5 um, 15.03 pF) and nulling Rm (xhigh_po 0.35 x 27.4 um, 201.8 k)
XCM1  g2p   rm1   sky130_fd_pr__cap_mim_m3_1 W=30.5 L=30.5 mult=8 m=8
XCM2  g2n   rm2   sky130_fd_pr__cap_mim_m3_1 W=30.5 L=30.5 mult=8 m=8
XRM1  rm1   outp  vss sky130_fd_pr__res_xhigh_po W=0.35 L=27.4 mult=1 m=1
XRM2  rm2   outn  vss sky130_fd_pr__res_xhigh_po W=0.35 L=27.4 mult=1 m=1
* CMFB: nfet differential-difference pair (outp,vocm | outn,vocm) with two tails; X (sense
* side) and Y (reference side) pfet diodes; Y mirrored into the Z diode that drives XM3C/XM4C
XMCT1 cs1   nb    vss vss sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 mult=1 m=1
XMCT2 cs2   nb    vss vss sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 mult=1 m=1
XMS1  cx    outp  cs1 vss sky130_fd_pr__nfet_01v8 L=1 W=16 nf=4 mult=1 m=1
XMS2  cy    vocm  cs1 vss sky130_fd_pr__nfet_01v8 L=1 W=16 nf=4 mult=1 m=1
XMS3  cx    outn  cs2 vss sky130_fd_pr__nfet_01v8 L=1 W=16 nf=4 mult=1 m=1
XMS4  cy    vocm  cs2 vss sky130_fd_pr__nfet_01v8 L=1 W=16 nf=4 mult=1 m=1
XMPX  cx    cx    vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 mult=1 m=1
XMPY  cy    cy    vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 mult=1 m=1
XMPZ  cmc   cy    vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 mult=1 m=1
XMNZ  cmc   cmc   vss vss sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 mult=1 m=1
.ends core
