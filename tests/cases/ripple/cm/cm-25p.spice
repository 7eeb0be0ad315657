* cm-25p: linear CCIA macromodel for the ripple model (written by wuchop from cm-25p.cfg)
* Fully differential; every element is one side. Ideal VCCS, switches and sources: a bench.
* Differential output od = v(op) - v(on); chop sign m = +1 while ph1 is high.
* clocks: ph1 high in the first half period, ph2 its complement (edges 2.5e-09 s)
Vph1 ph1 0 PULSE(0 1 0 2.5e-09 2.5e-09 2.49975e-05 5e-05)
Vph2 ph2 0 PULSE(1 0 0 2.5e-09 2.5e-09 2.49975e-05 5e-05)
.model chsw sw(vt=0.5 vh=0 ron=1 roff=1e14)
* inputs held at 0: the ripple comes from the offset alone
Vinp inp 0 0
Vinn inn 0 0
* input chopper
Sia inp ap ph1 0 chsw
Sib inn an ph1 0 chsw
Sic inp an ph2 0 chsw
Sid inn ap ph2 0 chsw
Cinp ap gp 1e-11
Cinn an gn 1e-11
Rbp gp 0 1e15
Rbn gn 0 1e15
* offset source at the first-stage input: v(xp) - v(gn) = vcm_diff + Vos
Vos xp gp DC 0.008
* first stage: each side gm1/2 of the differential input (gm1 of one device)
G1p 0 zp xp gn 4.20834e-05
G1n 0 zn gn xp 4.20834e-05
Rzp zp 0 1e15
Rzn zn 0 1e15
* demodulating chopper at the first-stage output
Soa zp y1p ph1 0 chsw
Sob zn y1n ph1 0 chsw
Soc zp y1n ph2 0 chsw
Sod zn y1p ph2 0 chsw
Ro1p y1p 0 1e+07
Ro1n y1n 0 1e+07
* Miller branches: node 1 - Rm - Cm - out
Rmp y1p mp 25000
Rmn y1n mn 25000
Cmp mp op 2.5e-11
Cmn mn on 2.5e-11
* second stage: gm2/2 of the differential node-1 voltage pulled from each output
G2p op 0 y1p y1n 2e-05
G2n on 0 y1n y1p 2e-05
Ro2p op 0 1e+07
Ro2n on 0 1e+07
CLp op 0 4.5e-12
CLn on 0 4.5e-12
* feedback chopper and Cfb
Sfa op fp ph1 0 chsw
Sfb on fn ph1 0 chsw
Sfc op fn ph2 0 chsw
Sfd on fp ph2 0 chsw
Cfbp fp gp 1e-13
Cfbn fn gn 1e-13

.control
set num_threads=1
* 9 chop periods from rest, at most 2000 points a period; data kept for the last two
tran 2.5e-08 0.00045 0.00035 2.5e-08 uic
let od = v(op) - v(on)
meas tran max1 MAX od from=0.0004 to=0.00045
meas tran min1 MIN od from=0.0004 to=0.00045
meas tran max0 MAX od from=0.00035 to=0.0004
meas tran min0 MIN od from=0.00035 to=0.0004
let pp1 = max1 - min1
let pp0 = max0 - min0
echo @R pp_last $&pp1
echo @R pp_prev $&pp0
echo @R periods 9
echo @R done 1
quit
.endc
.end
