# sensor_n's follower headroom, attempt 3: a narrower follower

Row: sensor_n_follower.

Change: the follower XN1 at 1/1 instead of 4/1 (four times the cascode's density), with its
replica in the Ib_p sink, XNBP1C, at 1.25/1, which holds xb 59 mV lower.

Result (sensor bench as it was then, G and X both at VRET): follower 0.135 V at sf_hot and
0.162 V at ss_hot with every sign-off row met and sensor_n_ratio 0.73 % at ff_hot; but the shunt
cascode XN2C, whose Vds falls by the same 59 mV, kept only 0.05 V at Ib_n, and the pedestal's
mean − 3σ over 60 draws read −39 nA at tt against −5.4 nA. It moves the shortfall from the
follower to the shunt cascode. Not kept.

Analysis: the follower's Vds is what the shunt's Vgs at Ib_n (0.1 µA) leaves after the output
units' Vds and the shunt cascode's. At ff_hot the low thresholds shrink that Vgs more than vcn
falls; any of the three margins (follower, shunt cascode, output units' Vds for the 1:10 ratio)
can be met only by taking it from another. A larger Ib_n would raise the shunt's Vgs, but its
error is multiplied by ten at IOUT and widens the pedestal's spread (doc/attempts/pedestal_spread_*).
