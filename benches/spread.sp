Gatsen spread bench

* Supply, with a 10 us ramp from 0 V for the running state
Vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
Rsupply supply vdd 0.5

* Reference and core (sensing cell and op amp) as gatsen_analog joins them
Xref vdd 0 ibs ibo iref_t gatsen_ref
Xcore vdd 0 ibs ibo vs vp vp inp inn out gatsen_core

* The op amp's loop: a 1 Mohm ladder from VS to VP tapped at the offset centre (0.086) and a 1 Mohm string
* from OUT at the gain centre (1.66), each one long rppd a side, so that VS, VP and OUT carry their normal loads
XRladderlow vs inp 0 rppd w=0.5e-6 l=28e-6 b=5
XRladderhigh inp vp 0 rppd w=0.5e-6 l=30e-6 b=59
XRstringtop out inn 0 rppd w=0.5e-6 l=30e-6 b=25
XRstringbottom inn 0 0 rppd w=0.5e-6 l=30e-6 b=39
.include load.spi

* Running state, as running.spi makes it but with a nodeset on every node
* With VP and the reference alone nodeset, about one die in seven (tt samples 4, 8 and 13) failed the first
* operating point at 25 C: the reference's npn13G2 self-heating went to NaN. This small circuit stays fast with
* every node set.
.control
if not $?running
  option maxord=1 trtol=0.7 abstol=1e-10 reltol=1e-3
  tran 1u 40u uic
  wrnodev ramp.ic
  shell sed -n -e "s/^[.]ic /.nodeset /" -e "w running.sp" ramp.ic run.sp
  set running
  source running.sp
  quit
end
.endc

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* Sweep out from 25 C to each end of the range
dc temp 25 -40 -5
wrdata spread_cold.txt v(vs) v(vp) v(xref.e2) v(xref.f) v(inp) v(inn) v(out)
dc temp 25 125 5
wrdata spread_hot.txt v(vs) v(vp) v(xref.e2) v(xref.f) v(inp) v(inn) v(out)
.endc
.end
