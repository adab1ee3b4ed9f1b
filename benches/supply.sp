Gatsen supply bench

* Code pairs: 0/0 and the four extreme pairs
.func gain_of(s) {s < 0.5 ? 0 : s < 2.5 ? 31 : -32}
.func offset_of(s) {s < 0.5 ? 0 : s < 1.5 ? 63 : s < 2.5 ? -64 : s < 3.5 ? 63 : -64}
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
set wr_singlescale
set wr_vecnames
option numdgt=9

* Sweep every code pair over temperature at both supply ends
foreach level 3.0 3.6
  alter vsupply dc=$level
  dc temp -40 125 15 vslot 0 4 1
  wrdata supply_{$level}.txt v(out) v(xa.vp) v(xa.xloops.xref.e2) v(xa.xloops.xref.f) v(xa.xloops.xref.e1) v(xa.xloops.xcore.xsense.c1) v(xa.xloops.xcore.xsense.c2) v(xa.xloops.xcore.xsense.nb) v(xa.xloops.vs)
end
.endc
.end
