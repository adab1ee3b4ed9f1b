* Gatsen bench harness

* Named code sets: a deck defines gain_of(slot), offset_of(slot) and mode_of(slot) and sweeps or alters vslot
.func bit(code, k) {floor((code + 128) / pow(2, k)) - 2 * floor((code + 128) / pow(2, k + 1))}
Vslot slot 0 0

* One 1.2 V logic driver of ~2 kohm a pin, high at the VDDD it runs from, with 0.5 pF of route and pin
* The route gives each edge about 1 ns: with a step from the driver, switching test mode 01 in stalled the
* start-up bench at ff, 3.0 V and -40 C
Bg5 dg5 0 V = v(vddd) * bit(gain_of(v(slot)), 5)
Rg5 dg5 gain5 2k
Cg5 gain5 0 500f
Bg4 dg4 0 V = v(vddd) * bit(gain_of(v(slot)), 4)
Rg4 dg4 gain4 2k
Cg4 gain4 0 500f
Bg3 dg3 0 V = v(vddd) * bit(gain_of(v(slot)), 3)
Rg3 dg3 gain3 2k
Cg3 gain3 0 500f
Bg2 dg2 0 V = v(vddd) * bit(gain_of(v(slot)), 2)
Rg2 dg2 gain2 2k
Cg2 gain2 0 500f
Bg1 dg1 0 V = v(vddd) * bit(gain_of(v(slot)), 1)
Rg1 dg1 gain1 2k
Cg1 gain1 0 500f
Bg0 dg0 0 V = v(vddd) * bit(gain_of(v(slot)), 0)
Rg0 dg0 gain0 2k
Cg0 gain0 0 500f
Bo6 do6 0 V = v(vddd) * bit(offset_of(v(slot)), 6)
Ro6 do6 ofs6 2k
Co6 ofs6 0 500f
Bo5 do5 0 V = v(vddd) * bit(offset_of(v(slot)), 5)
Ro5 do5 ofs5 2k
Co5 ofs5 0 500f
Bo4 do4 0 V = v(vddd) * bit(offset_of(v(slot)), 4)
Ro4 do4 ofs4 2k
Co4 ofs4 0 500f
Bo3 do3 0 V = v(vddd) * bit(offset_of(v(slot)), 3)
Ro3 do3 ofs3 2k
Co3 ofs3 0 500f
Bo2 do2 0 V = v(vddd) * bit(offset_of(v(slot)), 2)
Ro2 do2 ofs2 2k
Co2 ofs2 0 500f
Bo1 do1 0 V = v(vddd) * bit(offset_of(v(slot)), 1)
Ro1 do1 ofs1 2k
Co1 ofs1 0 500f
Bo0 do0 0 V = v(vddd) * bit(offset_of(v(slot)), 0)
Ro0 do0 ofs0 2k
Co0 ofs0 0 500f
Bt1 dt1 0 V = v(vddd) * bit(mode_of(v(slot)), 1)
Rt1 dt1 tm1 2k
Ct1 tm1 0 500f
Bt0 dt0 0 V = v(vddd) * bit(mode_of(v(slot)), 0)
Rt0 dt0 tm0 2k
Ct0 tm0 0 500f

* ADC input and its route
.include load.spi
