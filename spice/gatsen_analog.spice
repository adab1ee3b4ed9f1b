* Gatsen analog top

* Every block, with the cell loop (VPD to VP) and the gain loop (OUTA to OUT) left open for probes
.subckt gatsen_loops VDD VSS VDDD GAIN5 GAIN4 GAIN3 GAIN2 GAIN1 GAIN0 OFS6 OFS5 OFS4 OFS3 OFS2 OFS1 OFS0 TM1 TM0
+ ATEST OUT OUTA VP VPD
Xref VDD VSS IBS IBO IREF_T gatsen_ref
Xcore VDD VSS IBS IBO VS VP VPD INP INN OUTA gatsen_core
Xtrim VDD VSS VDDD VS VP OUT GAIN5 GAIN4 GAIN3 GAIN2 GAIN1 GAIN0 OFS6 OFS5 OFS4 OFS3 OFS2 OFS1 OFS0 INPT INNT gatsen_trim
Xtmux VDD VSS VDDD VS IREF_T INPT INNT OUT ATEST INP INN TM1 TM0 gatsen_tmux
.ends gatsen_loops

* The sensor as it is placed on a chip
.subckt gatsen_analog VDD VSS VDDD GAIN5 GAIN4 GAIN3 GAIN2 GAIN1 GAIN0 OFS6 OFS5 OFS4 OFS3 OFS2 OFS1 OFS0 TM1 TM0
+ ATEST OUT
Xloops VDD VSS VDDD GAIN5 GAIN4 GAIN3 GAIN2 GAIN1 GAIN0 OFS6 OFS5 OFS4 OFS3 OFS2 OFS1 OFS0 TM1 TM0
+ ATEST OUT OUT VP VP gatsen_loops
.ends gatsen_analog
