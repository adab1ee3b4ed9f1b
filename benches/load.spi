* Gatsen output load

* ADC input and its route: 20 pF and 1 Mohm
* The capacitor is the ADC's, outside the IP, and is ideal here: the kit's cmim puts 55 mohm in series, which
* with 20 pF makes a 1 ps time constant that stalls ngspice's transient steps
Cload out 0 20p
XRload out 0 0 rppd w=1e-6 l=100e-6 b=37 m=1
