Gatsen supply bench
.include harness.spi
.include ../spice/gatsen_core.spice
.include ../spice/gatsen_analog.spice

* Supplies
Vsupply supply 0 {vdd}
Rsupply supply vdd 0.5
Vlogic logic 0 {vddd}
Rlogic logic vddd 10

XA vdd 0 vddd gain5 gain4 gain3 gain2 gain1 gain0 ofs5 ofs4 ofs3 ofs2 ofs1 ofs0 tm1 tm0 atest out gatsen_analog

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* Sweep each code pair at both supply ends
foreach pair 0 1 2 3 4
  if $pair = 0
    alterparam gain_code=0
    alterparam offset_code=0
  end
  if $pair = 1
    alterparam gain_code=31
    alterparam offset_code=31
  end
  if $pair = 2
    alterparam gain_code=31
    alterparam offset_code=-32
  end
  if $pair = 3
    alterparam gain_code=-32
    alterparam offset_code=31
  end
  if $pair = 4
    alterparam gain_code=-32
    alterparam offset_code=-32
  end
  reset
  foreach level 3.0 3.6
    alter vsupply dc=$level
    dc temp -40 125 15
    wrdata supply_{$pair}_{$level}.txt v(out) v(xa.vp) v(xa.xloops.xref.e2) v(xa.xloops.xref.f) v(xa.xloops.xref.e1) v(xa.xloops.xcore.xsense.c1) v(xa.xloops.xcore.xsense.c2) v(xa.xloops.xcore.xsense.nb) v(xa.xloops.vs)
  end
end
.endc
.end
