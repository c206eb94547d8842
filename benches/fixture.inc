* BRIDGE: 1 kOhm legs around the common mode on node cm, Vid on node vid
einp inp_src cm vid 0 0.5
einn inn_src cm vid 0 -0.5
rinp inp_src inp 1k
rinn inn_src inn 1k

* REFERENCE, RETURN AND LOAD
iref 0 iref 1u
rref iref 0 100meg
vret vret_src 0 {vret}
vretm vret_src vret 0
rload iout load 1k
vload load 0 {vload}
cload iout 0 10p

* POWER-DOWN DRIVER: node pd_src, 1 kOhm
rpd pd_src pd 1k
