* trim pins at the start codes (K0 128, K1 16, K2 16), each through 1 kOhm from the logic supply
vk0_7 k0_7_drive 0 dc {vddd}
vk1_4 k1_4_drive 0 dc {vddd}
vk2_4 k2_4_drive 0 dc {vddd}
rk0_7 k0_7_drive k0_7 1k
rk1_4 k1_4_drive k1_4 1k
rk2_4 k2_4_drive k2_4 1k
rk0_0 k0_0 0 1k
rk0_1 k0_1 0 1k
rk0_2 k0_2 0 1k
rk0_3 k0_3 0 1k
rk0_4 k0_4 0 1k
rk0_5 k0_5 0 1k
rk0_6 k0_6 0 1k
rk1_0 k1_0 0 1k
rk1_1 k1_1 0 1k
rk1_2 k1_2 0 1k
rk1_3 k1_3 0 1k
rk2_0 k2_0 0 1k
rk2_1 k2_1 0 1k
rk2_2 k2_2 0 1k
rk2_3 k2_3 0 1k
