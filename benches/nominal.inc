* CALIBRATION OFF, NOMINAL CODE
* code 28 (011100) gives 100 kOhm at the typical sheet
vcal cal_src 0 0
vtrim5 trim5_src 0 0
vtrim4 trim4_src 0 {vdd}
vtrim3 trim3_src 0 {vdd}
vtrim2 trim2_src 0 {vdd}
vtrim1 trim1_src 0 0
vtrim0 trim0_src 0 0
