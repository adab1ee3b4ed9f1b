Gatsen supply path bench

* Code 0/0, test mode off
.func gain_of(s) {0}
.func offset_of(s) {0}
.func mode_of(s) {0}
.include harness.spi
.include ../spice/gatsen_core.spice

* One supply, reaching each block through its own probe source, with a 10 us ramp from 0 V for the running state
Vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
Rsupply supply vdd 0.5
Vref vdd vdd_ref dc 0 ac 0
Vcore vdd vdd_core dc 0 ac 0
Vtrim vdd vdd_trim dc 0 ac 0
Vtmux vdd vdd_tmux dc 0 ac 0
Vlogic logic 0 dc {vddd} pwl(0 0 10u {vddd})
Rlogic logic vddd 10

* The blocks as gatsen_analog joins them
Xref vdd_ref 0 ibs ibo iref_t gatsen_ref
Xcore vdd_core 0 ibs ibo vs vp vp inp inn out gatsen_core
Xtrim vdd_trim 0 vddd vs vp out gain5 gain4 gain3 gain2 gain1 gain0 ofs6 ofs5 ofs4 ofs3 ofs2 ofs1 ofs0 inpt innt
+ gatsen_trim
Xtmux vdd_tmux 0 vddd vs iref_t inpt innt out atest inp inn tm1 tm0 gatsen_tmux

* Running state
.include running.spi

.control
set numdgt=6

* Feed the small signal to one block's supply at a time
foreach temperature -40 27 125
  option temp=$temperature
  op
  echo operating point at $temperature C
  print v(out) v(vp) v(xref.e2)-v(xref.f)
  foreach block ref core trim tmux
    alter vref ac=0
    alter vcore ac=0
    alter vtrim ac=0
    alter vtmux ac=0
    alter v$block ac=1
    ac lin 1 100k 100k
    let rejection = -20 * log10(mag(v(out)))
    echo $block at $temperature C, 100 kHz:
    print rejection
  end
end
.endc
.end
