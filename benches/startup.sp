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

* Backward Euler with a tight truncation-error bound: with the default bound the ramps stall with 'timestep too small' near 0.85 V
.option maxord=1 trtol=0.7 abstol=1e-10

XA vdd 0 vddd gain5 gain4 gain3 gain2 gain1 gain0 ofs6 ofs5 ofs4 ofs3 ofs2 ofs1 ofs0 tm1 tm0 atest out gatsen_analog

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* Ramp the supplies, case 0 with VDD first and case 1 with VDDD first, test mode off and ATEST open; each
* run stops 200 us after the VDD ramp ends, at reltol 1e-3, which moves the settled values by under 0.01 %
if not $?running
  option reltol=1e-3
  tran 1u 210u uic
  wrdata startup_tran_0.txt v(out) v(xa.vp) v(xa.xloops.xref.e2) v(xa.xloops.xref.f) i(vsupply) v(xa.xloops.xref.e1) v(xa.xloops.xcore.xsense.c1) v(xa.xloops.xcore.xsense.c2) v(xa.xloops.xcore.xsense.nb) v(xa.xloops.vs)
  wrnodev ramp.ic
  alterparam vdd_start=20u
  alterparam vddd_start=0
  reset
  option reltol=1e-3
  tran 1u 230u uic
  wrdata startup_tran_1.txt v(out) v(xa.vp) v(xa.xloops.xref.e2) v(xa.xloops.xref.f) i(vsupply) v(xa.xloops.xref.e1) v(xa.xloops.xcore.xsense.c1) v(xa.xloops.xcore.xsense.c2) v(xa.xloops.xcore.xsense.nb) v(xa.xloops.vs)

* Load the deck again with the state that case 0 reached as nodesets on VP and the reference resistor
  shell sed -n -E -e "/^[.]ic v[(]([a-z0-9_.]*[.])?(vp|xref[.]e2|xref[.]f)[)] /s/^[.]ic /.nodeset /" -e "/^[.]ic /d" -e "w running.sp" ramp.ic run.sp
  set running
  source running.sp
  quit
end

* Solve the operating point with test mode off from the running state
op
wrdata startup_op_0.txt v(out) v(xa.vp) v(xa.xloops.xref.e2) v(xa.xloops.xref.f) i(vsupply)

* Hold both supplies at their operating values from here on
let level = v(supply)
alter @vsupply[pwl] = [ 0 $&level 1 $&level ]
let level = v(logic)
alter @vlogic[pwl] = [ 0 $&level 1 $&level ]

* Cases 2 to 10: ATEST low, high or open, each with test modes 01, 10 and 11; first solve each case's
* operating point from the running state, which scales its ratios
foreach case 2 3 4 5 6 7 8 9 10
  let pin = floor(($case - 2) / 3)
  let mode = $case - 1 - 3 * pin
  alter rlow=1e12
  alter rhigh=1e12
  if pin = 0
    alter rlow=100
  end
  if pin = 1
    alter rhigh=100
  end
  alter vslot dc=$&mode
  op
  wrdata startup_op_{$case}.txt v(out) v(xa.vp) v(xa.xloops.xref.e2) v(xa.xloops.xref.f) i(vsupply)
end

* Switch each case's test mode in at 1 us through the pin drivers, from the running state with test mode off
option reltol=1e-3
alter vslot dc=0
foreach case 2 3 4 5 6 7 8 9 10
  let pin = floor(($case - 2) / 3)
  let mode = $case - 1 - 3 * pin
  alter rlow=1e12
  alter rhigh=1e12
  if pin = 0
    alter rlow=100
  end
  if pin = 1
    alter rhigh=100
  end
  alter @vslot[pwl] = [ 0 0 1u 0 1.001u $&mode ]
  tran 0.2u 11u
  wrdata startup_tran_{$case}.txt v(out) v(xa.vp) v(xa.xloops.xref.e2) v(xa.xloops.xref.f) i(vsupply) v(xa.xloops.xref.e1) v(xa.xloops.xcore.xsense.c1) v(xa.xloops.xcore.xsense.c2) v(xa.xloops.xcore.xsense.nb) v(xa.xloops.vs)
end
.endc
.end
