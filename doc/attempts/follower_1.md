# sensor_n's follower headroom, attempt 1: a lower cascode line vcn

Row: sensor_n_follower (least drain-source voltage of sensor_n's follower, at least 0.1 V).

Change: vcn lower, so that xb, which sensor_n's follower holds a Vgs under vcn, sits lower and the
follower keeps more Vds. Three forms: the vcn diode at 0.42/14 and at 0.42/12 instead of
0.42/16 (a single unit then), and a sixth 0.42/16 diode unit on the five of this revision.

Result: with the 0.42/14 and 0.42/12 diodes, on the sensor bench as it was then (G and X both at
VRET), the follower read 0.112 and 0.131 V at ss_hot, but sensor_n_ratio 1.05 % at ff_hot with
0.42/12. With the sixth unit, on the sensor bench of this revision (G offset from X as the loop
holds it): 0.111 V at ff_hot with sensor_n_ratio 0.89 %, but the output units' smaller Vds raised
the current gain at tt from 10.075 to 10.093 and took sine_mean to 6.4365 µA at tt, over its
6.4337 µA ceiling (whole sign-off run of that netlist). Not kept.
