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

* CALIBRATION AND TRIM DRIVERS: nodes cal_src and trim5_src .. trim0_src, 1 kOhm each
rcal cal_src cal 1k
rtrim5 trim5_src trim5 1k
rtrim4 trim4_src trim4 1k
rtrim3 trim3_src trim3 1k
rtrim2 trim2_src trim2 1k
rtrim1 trim1_src trim1 1k
rtrim0 trim0_src trim0 1k

* CMP: the microcontroller's input pin, a CMOS gate with its leakage
ccmp cmp 0 2p
rcmp cmp 0 100meg
