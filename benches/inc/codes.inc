* trim pins, each through 1 kOhm from the logic supply, at the start codes unless a row sets k0, k1 or k2
.param k0=128 k1=16 k2=16
vk0_0 k0_0_drive 0 dc {vddd*(k0-2*floor(k0/2))}
rk0_0 k0_0_drive k0_0 1k
vk0_1 k0_1_drive 0 dc {vddd*(floor(k0/2)-2*floor(k0/4))}
rk0_1 k0_1_drive k0_1 1k
vk0_2 k0_2_drive 0 dc {vddd*(floor(k0/4)-2*floor(k0/8))}
rk0_2 k0_2_drive k0_2 1k
vk0_3 k0_3_drive 0 dc {vddd*(floor(k0/8)-2*floor(k0/16))}
rk0_3 k0_3_drive k0_3 1k
vk0_4 k0_4_drive 0 dc {vddd*(floor(k0/16)-2*floor(k0/32))}
rk0_4 k0_4_drive k0_4 1k
vk0_5 k0_5_drive 0 dc {vddd*(floor(k0/32)-2*floor(k0/64))}
rk0_5 k0_5_drive k0_5 1k
vk0_6 k0_6_drive 0 dc {vddd*(floor(k0/64)-2*floor(k0/128))}
rk0_6 k0_6_drive k0_6 1k
vk0_7 k0_7_drive 0 dc {vddd*(floor(k0/128)-2*floor(k0/256))}
rk0_7 k0_7_drive k0_7 1k
vk1_0 k1_0_drive 0 dc {vddd*(k1-2*floor(k1/2))}
rk1_0 k1_0_drive k1_0 1k
vk1_1 k1_1_drive 0 dc {vddd*(floor(k1/2)-2*floor(k1/4))}
rk1_1 k1_1_drive k1_1 1k
vk1_2 k1_2_drive 0 dc {vddd*(floor(k1/4)-2*floor(k1/8))}
rk1_2 k1_2_drive k1_2 1k
vk1_3 k1_3_drive 0 dc {vddd*(floor(k1/8)-2*floor(k1/16))}
rk1_3 k1_3_drive k1_3 1k
vk1_4 k1_4_drive 0 dc {vddd*(floor(k1/16)-2*floor(k1/32))}
rk1_4 k1_4_drive k1_4 1k
vk2_0 k2_0_drive 0 dc {vddd*(k2-2*floor(k2/2))}
rk2_0 k2_0_drive k2_0 1k
vk2_1 k2_1_drive 0 dc {vddd*(floor(k2/2)-2*floor(k2/4))}
rk2_1 k2_1_drive k2_1 1k
vk2_2 k2_2_drive 0 dc {vddd*(floor(k2/4)-2*floor(k2/8))}
rk2_2 k2_2_drive k2_2 1k
vk2_3 k2_3_drive 0 dc {vddd*(floor(k2/8)-2*floor(k2/16))}
rk2_3 k2_3_drive k2_3 1k
vk2_4 k2_4_drive 0 dc {vddd*(floor(k2/16)-2*floor(k2/32))}
rk2_4 k2_4_drive k2_4 1k
