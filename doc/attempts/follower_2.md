# sensor_n's follower headroom, attempt 2: denser output mirror units

Row: sensor_n_follower.

Change: the shunt and the ten output units at 2/16 instead of 4/8, the same area, so that the
shunt's Vgs at Ib_n, which sets the top of the follower's Vds, is higher.

Result (sensor bench as it was then, G and X both at VRET): follower 0.155 V at sf_hot, but
sensor_n_ratio 1.05 % at sf_hot and 1.01 % at ff_hot, against 1 %. Not kept.
