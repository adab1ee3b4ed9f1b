Gatsen loop bench

* Gain loop at gain codes +31 and -32, then the follower (test mode 11)
.func gain_of(s) {s < 0.5 ? 31 : s < 1.5 ? -32 : 0}
.func offset_of(s) {0}
.func mode_of(s) {s < 1.5 ? 0 : 3}
.include harness.spi
.include ../spice/gatsen_core.spice
.include ../spice/gatsen_analog.spice

* Supplies, with a 10 us ramp from 0 V for the running state
Vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
Rsupply supply vdd 0.5
Vlogic logic 0 dc {vddd} pwl(0 0 10u {vddd})
Rlogic logic vddd 10

* Tester source on ATEST for the follower
Vtest test 0 1.0
Rtest test atest 10k

* The sensor with both loops open at probes: voltage in series, current into the load side
XA vdd 0 vddd gain5 gain4 gain3 gain2 gain1 gain0 ofs6 ofs5 ofs4 ofs3 ofs2 ofs1 ofs0 tm1 tm0 atest out outa vp vpd
+ gatsen_loops
Vgain out outa dc 0 ac 0
Igain 0 out dc 0 ac 0
Vcell vp vpd dc 0 ac 0
Icell 0 vp dc 0 ac 0

* Running state
.include running.spi

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* Each operating point is solved first for the window check
foreach temperature -40 27 125
  option temp=$temperature
  foreach slot 0 1 2
    alter vslot dc=$slot
    op
    wrdata loop_op_{$slot}_{$temperature}.txt v(out) v(vp) v(xa.xref.e2) v(xa.xref.f)

* Gain loop: voltage run, then current run
    alter @vgain[acmag]=1
    ac dec 20 1 1g
    wrdata loop_v_gain_{$slot}_{$temperature}.txt v(outa) v(out)
    alter @vgain[acmag]=0
    alter @igain[acmag]=1
    ac dec 20 1 1g
    wrdata loop_i_gain_{$slot}_{$temperature}.txt i(vgain)
    alter @igain[acmag]=0

* Cell loop at gain code +31
    if $slot = 0
      alter @vcell[acmag]=1
      ac dec 20 1 1g
      wrdata loop_v_cell_{$temperature}.txt v(vpd) v(vp)
      alter @vcell[acmag]=0
      alter @icell[acmag]=1
      ac dec 20 1 1g
      wrdata loop_i_cell_{$temperature}.txt i(vcell)
      alter @icell[acmag]=0
    end
  end
end
.endc
.end
