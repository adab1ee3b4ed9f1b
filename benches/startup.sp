Gatsen start-up bench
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
.param atest_low=1e12 atest_high=1e12
Rlow atest 0 {atest_low}
Rhigh atest vdd {atest_high}

XA vdd 0 vddd gain5 gain4 gain3 gain2 gain1 gain0 ofs5 ofs4 ofs3 ofs2 ofs1 ofs0 tm1 tm0 atest out gatsen_analog

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* Case 0: VDD before VDDD, test mode off, ATEST open; case 1: VDDD first; then every mode with ATEST low, high, open
* Each run stops 200 us after the VDD ramp ends
foreach case 0 1 2 3 4 5 6 7 8 9 10 11 12 13
  alterparam vdd_start=0
  alterparam vddd_start=20u
  alterparam tm_code=0
  alterparam atest_low=1e12
  alterparam atest_high=1e12
  let stop = 210u
  if $case = 1
    alterparam vdd_start=20u
    alterparam vddd_start=0
    let stop = 230u
  end
  if $case > 1
    let mode = floor(($case - 2) / 3)
    let pin = $case - 2 - 3 * mode
    alterparam tm_code=$&mode
    if pin = 0
      alterparam atest_low=100
    end
    if pin = 1
      alterparam atest_high=100
    end
  end
  reset
  op
  wrdata startup_op_{$case}.txt v(out) v(xa.vp) v(xa.xloops.xref.e2) v(xa.xloops.xref.f) i(vsupply)
  tran 100n $&stop uic
  wrdata startup_tran_{$case}.txt v(out) v(xa.vp) v(xa.xloops.xref.e2) v(xa.xloops.xref.f) i(vsupply) v(xa.xloops.xref.e1) v(xa.xloops.xcore.xsense.c1) v(xa.xloops.xcore.xsense.c2) v(xa.xloops.xcore.xsense.nb) v(xa.xloops.vs)
end
.endc
.end
