Gatsen start-up bench

* Test mode by slot; codes stay 0
.func gain_of(s) {0}
.func offset_of(s) {0}
.func mode_of(s) {floor(s + 0.5)}
.include harness.spi
.include ../spice/gatsen_core.spice
.include ../spice/gatsen_analog.spice

* Supply ramps of 10 us; the DC values give the operating point
.param vdd_start=0 vddd_start=20u
Vsupply supply 0 dc {vdd} pwl(0 0 {vdd_start} 0 {vdd_start+10u} {vdd})
Rsupply supply vdd 0.5
Vlogic logic 0 dc {vddd} pwl(0 0 {vddd_start} 0 {vddd_start+10u} {vddd})
Rlogic logic vddd 10

* Tester on ATEST: 100 ohm to ground or to VDD, or nothing
Rlow atest 0 1e12
Rhigh atest vdd 1e12

* Backward Euler with a tight truncation-error bound: near 0.85 V the ramp passes through nodes held only by
* leakage and npn13G2 in reverse at a few mV, where the default steps stall with 'timestep too small', and
* with ATEST driven the steps stalled again at trtol=1 as the test mode switched in on the VDDD ramp
* (tt and fast_hot); abstol of 100 pA is below every current that the figures read
.option maxord=1 trtol=0.7 abstol=1e-10

XA vdd 0 vddd gain5 gain4 gain3 gain2 gain1 gain0 ofs6 ofs5 ofs4 ofs3 ofs2 ofs1 ofs0 tm1 tm0 atest out gatsen_analog

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* Case 0: VDD before VDDD, test mode off, ATEST open; case 1: VDDD first
* Cases 2 to 13: each test mode with ATEST low, high and open
* Each run stops 200 us after the VDD ramp ends; the ramps run at reltol 1e-3, three times faster, which moves
* the settled values by under 0.01 %
foreach case 0 1 2 3 4 5 6 7 8 9 10 11 12 13
  let stop = 210u
  if $case = 1
    alterparam vdd_start=20u
    alterparam vddd_start=0
    reset
    let stop = 230u
  end
  if $case = 2
    alterparam vdd_start=0
    alterparam vddd_start=20u
    reset
  end
  let mode = 0
  let pin = 2
  if $case > 1
    let mode = floor(($case - 2) / 3)
    let pin = $case - 2 - 3 * mode
  end
  alter vslot dc=$&mode
  alter rlow=1e12
  alter rhigh=1e12
  if pin = 0
    alter rlow=100
  end
  if pin = 1
    alter rhigh=100
  end
  option reltol=1e-4
  op
  wrdata startup_op_{$case}.txt v(out) v(xa.vp) v(xa.xloops.xref.e2) v(xa.xloops.xref.f) i(vsupply)
  option reltol=1e-3
  tran 1u $&stop uic
  wrdata startup_tran_{$case}.txt v(out) v(xa.vp) v(xa.xloops.xref.e2) v(xa.xloops.xref.f) i(vsupply) v(xa.xloops.xref.e1) v(xa.xloops.xcore.xsense.c1) v(xa.xloops.xcore.xsense.c2) v(xa.xloops.xcore.xsense.nb) v(xa.xloops.vs)
end
.endc
.end
