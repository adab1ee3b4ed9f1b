* Gatsen bench harness

* Named code sets: a deck defines gain_of(slot), offset_of(slot) and mode_of(slot) and sweeps or alters vslot
.func bit(code, k) {floor((code + 128) / pow(2, k)) - 2 * floor((code + 128) / pow(2, k + 1))}
Vslot slot 0 0

* One 1.2 V logic driver of ~2 kohm a pin, high at the VDDD it runs from
Bg5 dg5 0 V = v(vddd) * bit(gain_of(v(slot)), 5)
Rg5 dg5 gain5 2k
Bg4 dg4 0 V = v(vddd) * bit(gain_of(v(slot)), 4)
Rg4 dg4 gain4 2k
Bg3 dg3 0 V = v(vddd) * bit(gain_of(v(slot)), 3)
Rg3 dg3 gain3 2k
Bg2 dg2 0 V = v(vddd) * bit(gain_of(v(slot)), 2)
Rg2 dg2 gain2 2k
Bg1 dg1 0 V = v(vddd) * bit(gain_of(v(slot)), 1)
Rg1 dg1 gain1 2k
Bg0 dg0 0 V = v(vddd) * bit(gain_of(v(slot)), 0)
Rg0 dg0 gain0 2k
Bo6 do6 0 V = v(vddd) * bit(offset_of(v(slot)), 6)
Ro6 do6 ofs6 2k
Bo5 do5 0 V = v(vddd) * bit(offset_of(v(slot)), 5)
Ro5 do5 ofs5 2k
Bo4 do4 0 V = v(vddd) * bit(offset_of(v(slot)), 4)
Ro4 do4 ofs4 2k
Bo3 do3 0 V = v(vddd) * bit(offset_of(v(slot)), 3)
Ro3 do3 ofs3 2k
Bo2 do2 0 V = v(vddd) * bit(offset_of(v(slot)), 2)
Ro2 do2 ofs2 2k
Bo1 do1 0 V = v(vddd) * bit(offset_of(v(slot)), 1)
Ro1 do1 ofs1 2k
Bo0 do0 0 V = v(vddd) * bit(offset_of(v(slot)), 0)
Ro0 do0 ofs0 2k
Bt1 dt1 0 V = v(vddd) * bit(mode_of(v(slot)), 1)
Rt1 dt1 tm1 2k
Bt0 dt0 0 V = v(vddd) * bit(mode_of(v(slot)), 0)
Rt0 dt0 tm0 2k

* ADC input and its route
.include load.spi
