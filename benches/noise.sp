Gatsen noise bench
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

* Integrate the output noise at the nominal and both extreme gain codes
foreach code 0 31 -32
  alterparam gain_code=$code
  reset
  op
  wrdata noise_op_{$code}.txt v(out) v(xa.vp) v(xa.xloops.xref.e2) v(xa.xloops.xref.f)
  noise v(out) vsupply dec 20 1 10k
  setplot noise2
  wrdata noise_total_{$code}.txt onoise_total
end
.endc
.end
