* Gatsen output load

* ADC input and its route: 20 pF and 1 Mohm
XCload out 0 cap_cmim w=115e-6 l=115e-6 m=1
XRload out 0 0 rppd w=1e-6 l=100e-6 b=37 m=1
