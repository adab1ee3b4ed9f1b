* Gatsen bench harness

* Trim codes (two's complement) and test mode
.param gain_code=0 offset_code=0 tm_code=0
.func bit(code, k) {floor((code + 64) / pow(2, k)) - 2 * floor((code + 64) / pow(2, k + 1))}

* One 1.2 V logic driver of ~2 kohm a pin
Vg5 dg5 0 {vddd*bit(gain_code, 5)}
Rg5 dg5 gain5 2k
Vg4 dg4 0 {vddd*bit(gain_code, 4)}
Rg4 dg4 gain4 2k
Vg3 dg3 0 {vddd*bit(gain_code, 3)}
Rg3 dg3 gain3 2k
Vg2 dg2 0 {vddd*bit(gain_code, 2)}
Rg2 dg2 gain2 2k
Vg1 dg1 0 {vddd*bit(gain_code, 1)}
Rg1 dg1 gain1 2k
Vg0 dg0 0 {vddd*bit(gain_code, 0)}
Rg0 dg0 gain0 2k
Vo5 do5 0 {vddd*bit(offset_code, 5)}
Ro5 do5 ofs5 2k
Vo4 do4 0 {vddd*bit(offset_code, 4)}
Ro4 do4 ofs4 2k
Vo3 do3 0 {vddd*bit(offset_code, 3)}
Ro3 do3 ofs3 2k
Vo2 do2 0 {vddd*bit(offset_code, 2)}
Ro2 do2 ofs2 2k
Vo1 do1 0 {vddd*bit(offset_code, 1)}
Ro1 do1 ofs1 2k
Vo0 do0 0 {vddd*bit(offset_code, 0)}
Ro0 do0 ofs0 2k
Vt1 dt1 0 {vddd*bit(tm_code, 1)}
Rt1 dt1 tm1 2k
Vt0 dt0 0 {vddd*bit(tm_code, 0)}
Rt0 dt0 tm0 2k

* ADC input and its route
.include load.spi
