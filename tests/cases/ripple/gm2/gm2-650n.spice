* gm2-650n: linear CCIA macromodel for the ripple model (written by wuchop from gm2-650n.cfg)
* Fully differential; every element is one side. Ideal VCCS, switches and sources: a bench.
* Differential output od = v(op) - v(on); chop sign m = +1 while ph1 is high.
* clocks: ph1 high in the first half period, ph2 its complement (edges 2e-07 s)
Vph1 ph1 0 PULSE(0 1 0 2e-07 2e-07 0.0019998 0.004)
Vph2 ph2 0 PULSE(1 0 0 2e-07 2e-07 0.0019998 0.004)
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
G1p 0 zp xp gn 3.15625e-07
G1n 0 zn gn xp 3.15625e-07
Rzp zp 0 1e15
Rzn zn 0 1e15
* demodulating chopper at the first-stage output
Soa zp y1p ph1 0 chsw
Sob zn y1n ph1 0 chsw
Soc zp y1n ph2 0 chsw
Sod zn y1p ph2 0 chsw
Ro1p y1p 0 1e+10
Ro1n y1n 0 1e+10
* Miller branches: node 1 - Rm - Cm - out
Rmp y1p mp 1.08542e+06
Rmn y1n mn 1.08542e+06
Cmp mp op 5e-11
Cmn mn on 5e-11
* second stage: gm2/2 of the differential node-1 voltage pulled from each output
G2p op 0 y1p y1n 3.248e-07
G2n on 0 y1n y1p 3.248e-07
Ro2p op 0 1e+10
Ro2n on 0 1e+10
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
* 25 chop periods from rest, at most 2000 points a period; data kept for the last two
tran 2e-06 0.1 0.092 2e-06 uic
let od = v(op) - v(on)
meas tran max1 MAX od from=0.096 to=0.1
meas tran min1 MIN od from=0.096 to=0.1
meas tran max0 MAX od from=0.092 to=0.096
meas tran min0 MIN od from=0.092 to=0.096
let pp1 = max1 - min1
let pp0 = max0 - min0
echo @R pp_last $&pp1
echo @R pp_prev $&pp0
echo @R periods 25
echo @R done 1
quit
.endc
.end
