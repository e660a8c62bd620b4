* control pins held in bypass at the logic's levels, which swing to vdd, each through 1 kohm of driver
Ven en_drive 0 dc 0
Ren en_drive en 1k
Vmute mute_drive 0 dc {vdd}
Rmute mute_drive mute 1k
Vbyp byp_drive 0 dc {vdd}
Rbyp byp_drive byp 1k
Vbyp_n byp_n_drive 0 dc 0
Rbyp_n byp_n_drive byp_n 1k
