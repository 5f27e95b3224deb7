* Control inputs of the table_rw bench, written by python3 -m mobius_vane.table_stimulus
vrst_n rst_n 0 pwl(
+ 0.00n {vdd} 5.00n {vdd} 5.10n 0 25.00n 0 25.10n {vdd})
vcs_n cs_n 0 pwl(
+ 0.00n {vdd} 40.00n {vdd} 40.10n 0 265.00n 0 265.10n {vdd} 290.00n {vdd} 290.10n 0 515.00n 0
+ 515.10n {vdd} 540.00n {vdd} 540.10n 0 765.00n 0 765.10n {vdd} 790.00n {vdd} 790.10n 0 1015.00n 0
+ 1015.10n {vdd} 1040.00n {vdd} 1040.10n 0 1265.00n 0 1265.10n {vdd} 1290.00n {vdd} 1290.10n 0 1515.00n 0
+ 1515.10n {vdd} 1540.00n {vdd} 1540.10n 0 1765.00n 0 1765.10n {vdd} 1790.00n {vdd} 1790.10n 0 2015.00n 0
+ 2015.10n {vdd} 2040.00n {vdd} 2040.10n 0 2265.00n 0 2265.10n {vdd} 2290.00n {vdd} 2290.10n 0 2515.00n 0
+ 2515.10n {vdd} 2540.00n {vdd} 2540.10n 0 2765.00n 0 2765.10n {vdd} 2790.00n {vdd} 2790.10n 0 3015.00n 0
+ 3015.10n {vdd} 3040.00n {vdd} 3040.10n 0 3265.00n 0 3265.10n {vdd} 3290.00n {vdd} 3290.10n 0 3515.00n 0
+ 3515.10n {vdd} 3540.00n {vdd} 3540.10n 0 3765.00n 0 3765.10n {vdd} 3790.00n {vdd} 3790.10n 0 4015.00n 0
+ 4015.10n {vdd} 4040.00n {vdd} 4040.10n 0 4265.00n 0 4265.10n {vdd} 4290.00n {vdd} 4290.10n 0 4515.00n 0
+ 4515.10n {vdd} 4540.00n {vdd} 4540.10n 0 4765.00n 0 4765.10n {vdd} 4790.00n {vdd} 4790.10n 0 5015.00n 0
+ 5015.10n {vdd} 5040.00n {vdd} 5040.10n 0 5265.00n 0 5265.10n {vdd} 5290.00n {vdd} 5290.10n 0 5515.00n 0
+ 5515.10n {vdd} 5540.00n {vdd} 5540.10n 0 5765.00n 0 5765.10n {vdd} 5790.00n {vdd} 5790.10n 0 6015.00n 0
+ 6015.10n {vdd} 6040.00n {vdd} 6040.10n 0 6265.00n 0 6265.10n {vdd} 6290.00n {vdd} 6290.10n 0 6515.00n 0
+ 6515.10n {vdd} 6540.00n {vdd} 6540.10n 0 6765.00n 0 6765.10n {vdd} 6790.00n {vdd} 6790.10n 0 7015.00n 0
+ 7015.10n {vdd} 7040.00n {vdd} 7040.10n 0 7265.00n 0 7265.10n {vdd} 7290.00n {vdd} 7290.10n 0 7515.00n 0
+ 7515.10n {vdd} 7540.00n {vdd} 7540.10n 0 7765.00n 0 7765.10n {vdd} 7790.00n {vdd} 7790.10n 0 8015.00n 0
+ 8015.10n {vdd} 8040.00n {vdd} 8040.10n 0 8205.00n 0 8205.10n {vdd} 8230.00n {vdd} 8230.10n 0 8475.00n 0
+ 8475.10n {vdd})
vstate4 state4 0 pwl(
+ 0.00n 0 8820.00n 0 8820.10n {vdd})
vstate3 state3 0 pwl(
+ 0.00n 0 8660.00n 0 8660.10n {vdd} 8820.00n {vdd} 8820.10n 0 8980.00n 0 8980.10n {vdd})
vstate2 state2 0 pwl(
+ 0.00n 0 8580.00n 0 8580.10n {vdd} 8660.00n {vdd} 8660.10n 0 8740.00n 0 8740.10n {vdd} 8820.00n {vdd}
+ 8820.10n 0 8900.00n 0 8900.10n {vdd} 8980.00n {vdd} 8980.10n 0 9060.00n 0 9060.10n {vdd})
vstate1 state1 0 pwl(
+ 0.00n 0 8540.00n 0 8540.10n {vdd} 8580.00n {vdd} 8580.10n 0 8620.00n 0 8620.10n {vdd} 8660.00n {vdd}
+ 8660.10n 0 8700.00n 0 8700.10n {vdd} 8740.00n {vdd} 8740.10n 0 8780.00n 0 8780.10n {vdd} 8820.00n {vdd}
+ 8820.10n 0 8860.00n 0 8860.10n {vdd} 8900.00n {vdd} 8900.10n 0 8940.00n 0 8940.10n {vdd} 8980.00n {vdd}
+ 8980.10n 0 9020.00n 0 9020.10n {vdd} 9060.00n {vdd} 9060.10n 0 9100.00n 0 9100.10n {vdd})
vstate0 state0 0 pwl(
+ 0.00n 0 8520.00n 0 8520.10n {vdd} 8540.00n {vdd} 8540.10n 0 8560.00n 0 8560.10n {vdd} 8580.00n {vdd}
+ 8580.10n 0 8600.00n 0 8600.10n {vdd} 8620.00n {vdd} 8620.10n 0 8640.00n 0 8640.10n {vdd} 8660.00n {vdd}
+ 8660.10n 0 8680.00n 0 8680.10n {vdd} 8700.00n {vdd} 8700.10n 0 8720.00n 0 8720.10n {vdd} 8740.00n {vdd}
+ 8740.10n 0 8760.00n 0 8760.10n {vdd} 8780.00n {vdd} 8780.10n 0 8800.00n 0 8800.10n {vdd} 8820.00n {vdd}
+ 8820.10n 0 8840.00n 0 8840.10n {vdd} 8860.00n {vdd} 8860.10n 0 8880.00n 0 8880.10n {vdd} 8900.00n {vdd}
+ 8900.10n 0 8920.00n 0 8920.10n {vdd} 8940.00n {vdd} 8940.10n 0 8960.00n 0 8960.10n {vdd} 8980.00n {vdd}
+ 8980.10n 0 9000.00n 0 9000.10n {vdd} 9020.00n {vdd} 9020.10n 0 9040.00n 0 9040.10n {vdd} 9060.00n {vdd}
+ 9060.10n 0 9080.00n 0 9080.10n {vdd} 9100.00n {vdd} 9100.10n 0 9120.00n 0 9120.10n {vdd})
.csparam read_start = 8.5e-06
.csparam read_step = 2e-08
.csparam sample_delay = 1.8e-08
.csparam stop_time = 9.14e-06
