* control pins held in high gain at the logic's levels, which swing to vdd, each through 1 kohm of driver
* Benches that ramp the supply or change the mode drive these pins with edges of their own.
Ven en_drive 0 dc {vdd}
Ren en_drive en 1k
Vmute mute_drive 0 dc 0
Rmute mute_drive mute 1k
Vbyp byp_drive 0 dc 0
Rbyp byp_drive byp 1k
Vbyp_n byp_n_drive 0 dc {vdd}
Rbyp_n byp_n_drive byp_n 1k
