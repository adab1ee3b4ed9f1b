* Gatsen running state

* Ramp the supplies from 0 V, then load the deck again with the state reached as nodesets, so that no
* bench solves its operating point from zero current
* Ramp as the start-up bench does: with second-order Gear or the default truncation-error bound it stalls with
* 'timestep too small' as the npn13G2 leave zero current
* Start with a 1 ns step and keep the default 0.8 us largest step: from a 100 ns first step the loop bench's
* ramp failed its first time point with NaN from the reference's Q1 at eight of the ten crossings
* Nodeset only VP and the reference resistor's ends, the nodes that the windows read: ngspice applies nodesets
* again at each restart of a sweep, and a nodeset on every node made the supply bench three times slower
.control
if not $?running
  option maxord=1 trtol=0.7 abstol=1e-10 reltol=1e-3
  tran 10n 40u 0 0.8u uic
  wrnodev ramp.ic
  destroy all
  shell sed -n -E -e "/^[.]ic v[(]([a-z0-9_.]*[.])?(vp|xref[.]e2|xref[.]f)[)] /s/^[.]ic /.nodeset /" -e "/^[.]ic /d" -e "w running.sp" ramp.ic run.sp
  set running
  source running.sp
  quit
end
.endc
