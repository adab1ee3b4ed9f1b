Gatsen headroom bench

* Code 0/0, test mode off
.func gain_of(s) {0}
.func offset_of(s) {0}
.func mode_of(s) {0}
.include harness.spi
.include ../spice/gatsen_core.spice
.include ../spice/gatsen_analog.spice

* Supplies, with a 10 us ramp from 0 V for the running state
Vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
Rsupply supply vdd 0.5
Vlogic logic 0 dc {vddd} pwl(0 0 10u {vddd})
Rlogic logic vddd 10

XA vdd 0 vddd gain5 gain4 gain3 gain2 gain1 gain0 ofs6 ofs5 ofs4 ofs3 ofs2 ofs1 ofs0 tm1 tm0 atest out gatsen_analog

* Running state
.include running.spi

.control
set numdgt=6
op

* Margin over saturation of each bias device of the sensing cell; PSP gives vds and vdss with the
* sign of the device type, so a PMOS reads positive too
foreach device mt mn0 mn1 mb mc1 mc2
  let margin = @n.xa.xloops.xcore.xsense.x{$device}.nsg13_hv_nmos[vds] - @n.xa.xloops.xcore.xsense.x{$device}.nsg13_hv_nmos[vdss]
  echo margin_{$device}_v = "$&margin"
end
foreach device mp0 mpb mm1 mm2 mf
  let margin = @n.xa.xloops.xcore.xsense.x{$device}.nsg13_hv_pmos[vds] - @n.xa.xloops.xcore.xsense.x{$device}.nsg13_hv_pmos[vdss]
  echo margin_{$device}_v = "$&margin"
end

* Collector-emitter voltage of the array's two halves and the reference resistor's voltage
let vce_q1 = v(xa.xloops.xcore.xsense.c1) - v(xa.xloops.vs)
let vce_q2 = v(xa.xloops.xcore.xsense.c2) - v(xa.xloops.vs)
let reference = v(xa.xloops.xref.e2) - v(xa.xloops.xref.f)
echo vce_q1_v = "$&vce_q1"
echo vce_q2_v = "$&vce_q2"
echo vp_v = "$&v(xa.vp)"
echo reference_v = "$&reference"
.endc
.end
