Gatsen core bench

* The core alone, fed by bench sources, with its cell loop open at a probe between VPD and VP
.include ../spice/gatsen_core.spice
.include load.spi

* Supply through its source resistance, with a 10 us ramp from 0 V for the start of each temperature
Vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
Rsupply supply vdd 0.5

* Bias currents: the reference's 1:1 PMOS copies, 2 uA with 100 Mohm of output resistance, ramped with the supply
Ibt vdd ibt dc 2u pwl(0 0 10u 2u)
Rbt vdd ibt 100meg
Ib vdd ib dc 2u pwl(0 0 10u 2u)
Rb vdd ib 100meg

* Trim network's taps: the 1 Mohm ladder from VS to VP at code 0 (fraction 0.055) and the 1 Mohm string from
* OUT at a gain of 1.93, in rppd of 1 um with R = 260 ohm x (b + 1) x l / w
XRladder_low vs inp 0 rppd w=1e-6 l=105.8e-6 b=1 m=1
XRladder_high inp vp 0 rppd w=1e-6 l=101e-6 b=35 m=1
XRstring_high out inn 0 rppd w=1e-6 l=102.6e-6 b=17 m=1
XRstring_low inn 0 0 rppd w=1e-6 l=100e-6 b=19 m=1

XC vdd 0 ibt ib vs vp vpd inp inn out gatsen_core
Vcell vp vpd dc 0 ac 0
Icell 0 vp dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* Keep the deck without its control block, to be loaded again at each temperature
shell sed -n -e "/^[.]control/,/^[.]endc/d" -e "w bare.sp" run.sp

* Each temperature starts from a supply ramp of its own, and the state reached seeds every node of the loaded
* deck. A nodeset on VP alone from one ramp (benches/running.spi) left the extracted core at zero current.
foreach temperature -40 27 125
  option temp=$temperature
  option maxord=1 trtol=0.7 abstol=1e-10 reltol=1e-3
  tran 1u 40u uic
  wrnodev ramp.ic
  shell sed -n -e "s/^[.]ic /.nodeset /" -e "s/^[.]temp .*/.temp $temperature/" -e "w held.sp" ramp.ic bare.sp
  source held.sp

* Operating point for the window checks, then the voltage and the current run of the probe
  op
  wrdata core_op_{$temperature}.txt v(vp) v(vs) v(out) i(vsupply)
  alter @vcell[acmag]=1
  ac dec 20 1 1g
  wrdata core_v_{$temperature}.txt v(vpd) v(vp)
  alter @vcell[acmag]=0
  alter @icell[acmag]=1
  ac dec 20 1 1g
  wrdata core_i_{$temperature}.txt i(vcell)
  alter @icell[acmag]=0
  source bare.sp
end
.endc
.end
