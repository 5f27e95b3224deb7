* Control inputs of the table_rw bench, written by python3 -m mobius_vane.table_stimulus
vclk clk 0 pwl(
+ 0.00n 0 50.00n 0 50.10n {vdd} 60.00n {vdd} 60.10n 0 70.00n 0 70.10n {vdd} 80.00n {vdd}
+ 80.10n 0 90.00n 0 90.10n {vdd} 100.00n {vdd} 100.10n 0 110.00n 0 110.10n {vdd} 120.00n {vdd}
+ 120.10n 0 130.00n 0 130.10n {vdd} 140.00n {vdd} 140.10n 0 150.00n 0 150.10n {vdd} 160.00n {vdd}
+ 160.10n 0 170.00n 0 170.10n {vdd} 180.00n {vdd} 180.10n 0 190.00n 0 190.10n {vdd} 200.00n {vdd}
+ 200.10n 0 210.00n 0 210.10n {vdd} 220.00n {vdd} 220.10n 0 230.00n 0 230.10n {vdd} 240.00n {vdd}
+ 240.10n 0 250.00n 0 250.10n {vdd} 260.00n {vdd} 260.10n 0 300.00n 0 300.10n {vdd} 310.00n {vdd}
+ 310.10n 0 320.00n 0 320.10n {vdd} 330.00n {vdd} 330.10n 0 340.00n 0 340.10n {vdd} 350.00n {vdd}
+ 350.10n 0 360.00n 0 360.10n {vdd} 370.00n {vdd} 370.10n 0 380.00n 0 380.10n {vdd} 390.00n {vdd}
+ 390.10n 0 400.00n 0 400.10n {vdd} 410.00n {vdd} 410.10n 0 420.00n 0 420.10n {vdd} 430.00n {vdd}
+ 430.10n 0 440.00n 0 440.10n {vdd} 450.00n {vdd} 450.10n 0 460.00n 0 460.10n {vdd} 470.00n {vdd}
+ 470.10n 0 480.00n 0 480.10n {vdd} 490.00n {vdd} 490.10n 0 500.00n 0 500.10n {vdd} 510.00n {vdd}
+ 510.10n 0 550.00n 0 550.10n {vdd} 560.00n {vdd} 560.10n 0 570.00n 0 570.10n {vdd} 580.00n {vdd}
+ 580.10n 0 590.00n 0 590.10n {vdd} 600.00n {vdd} 600.10n 0 610.00n 0 610.10n {vdd} 620.00n {vdd}
+ 620.10n 0 630.00n 0 630.10n {vdd} 640.00n {vdd} 640.10n 0 650.00n 0 650.10n {vdd} 660.00n {vdd}
+ 660.10n 0 670.00n 0 670.10n {vdd} 680.00n {vdd} 680.10n 0 690.00n 0 690.10n {vdd} 700.00n {vdd}
+ 700.10n 0 710.00n 0 710.10n {vdd} 720.00n {vdd} 720.10n 0 730.00n 0 730.10n {vdd} 740.00n {vdd}
+ 740.10n 0 750.00n 0 750.10n {vdd} 760.00n {vdd} 760.10n 0 800.00n 0 800.10n {vdd} 810.00n {vdd}
+ 810.10n 0 820.00n 0 820.10n {vdd} 830.00n {vdd} 830.10n 0 840.00n 0 840.10n {vdd} 850.00n {vdd}
+ 850.10n 0 860.00n 0 860.10n {vdd} 870.00n {vdd} 870.10n 0 880.00n 0 880.10n {vdd} 890.00n {vdd}
+ 890.10n 0 900.00n 0 900.10n {vdd} 910.00n {vdd} 910.10n 0 920.00n 0 920.10n {vdd} 930.00n {vdd}
+ 930.10n 0 940.00n 0 940.10n {vdd} 950.00n {vdd} 950.10n 0 960.00n 0 960.10n {vdd} 970.00n {vdd}
+ 970.10n 0 980.00n 0 980.10n {vdd} 990.00n {vdd} 990.10n 0 1000.00n 0 1000.10n {vdd} 1010.00n {vdd}
+ 1010.10n 0 1050.00n 0 1050.10n {vdd} 1060.00n {vdd} 1060.10n 0 1070.00n 0 1070.10n {vdd} 1080.00n {vdd}
+ 1080.10n 0 1090.00n 0 1090.10n {vdd} 1100.00n {vdd} 1100.10n 0 1110.00n 0 1110.10n {vdd} 1120.00n {vdd}
+ 1120.10n 0 1130.00n 0 1130.10n {vdd} 1140.00n {vdd} 1140.10n 0 1150.00n 0 1150.10n {vdd} 1160.00n {vdd}
+ 1160.10n 0 1170.00n 0 1170.10n {vdd} 1180.00n {vdd} 1180.10n 0 1190.00n 0 1190.10n {vdd} 1200.00n {vdd}
+ 1200.10n 0 1210.00n 0 1210.10n {vdd} 1220.00n {vdd} 1220.10n 0 1230.00n 0 1230.10n {vdd} 1240.00n {vdd}
+ 1240.10n 0 1250.00n 0 1250.10n {vdd} 1260.00n {vdd} 1260.10n 0 1300.00n 0 1300.10n {vdd} 1310.00n {vdd}
+ 1310.10n 0 1320.00n 0 1320.10n {vdd} 1330.00n {vdd} 1330.10n 0 1340.00n 0 1340.10n {vdd} 1350.00n {vdd}
+ 1350.10n 0 1360.00n 0 1360.10n {vdd} 1370.00n {vdd} 1370.10n 0 1380.00n 0 1380.10n {vdd} 1390.00n {vdd}
+ 1390.10n 0 1400.00n 0 1400.10n {vdd} 1410.00n {vdd} 1410.10n 0 1420.00n 0 1420.10n {vdd} 1430.00n {vdd}
+ 1430.10n 0 1440.00n 0 1440.10n {vdd} 1450.00n {vdd} 1450.10n 0 1460.00n 0 1460.10n {vdd} 1470.00n {vdd}
+ 1470.10n 0 1480.00n 0 1480.10n {vdd} 1490.00n {vdd} 1490.10n 0 1500.00n 0 1500.10n {vdd} 1510.00n {vdd}
+ 1510.10n 0 1550.00n 0 1550.10n {vdd} 1560.00n {vdd} 1560.10n 0 1570.00n 0 1570.10n {vdd} 1580.00n {vdd}
+ 1580.10n 0 1590.00n 0 1590.10n {vdd} 1600.00n {vdd} 1600.10n 0 1610.00n 0 1610.10n {vdd} 1620.00n {vdd}
+ 1620.10n 0 1630.00n 0 1630.10n {vdd} 1640.00n {vdd} 1640.10n 0 1650.00n 0 1650.10n {vdd} 1660.00n {vdd}
+ 1660.10n 0 1670.00n 0 1670.10n {vdd} 1680.00n {vdd} 1680.10n 0 1690.00n 0 1690.10n {vdd} 1700.00n {vdd}
+ 1700.10n 0 1710.00n 0 1710.10n {vdd} 1720.00n {vdd} 1720.10n 0 1730.00n 0 1730.10n {vdd} 1740.00n {vdd}
+ 1740.10n 0 1750.00n 0 1750.10n {vdd} 1760.00n {vdd} 1760.10n 0 1800.00n 0 1800.10n {vdd} 1810.00n {vdd}
+ 1810.10n 0 1820.00n 0 1820.10n {vdd} 1830.00n {vdd} 1830.10n 0 1840.00n 0 1840.10n {vdd} 1850.00n {vdd}
+ 1850.10n 0 1860.00n 0 1860.10n {vdd} 1870.00n {vdd} 1870.10n 0 1880.00n 0 1880.10n {vdd} 1890.00n {vdd}
+ 1890.10n 0 1900.00n 0 1900.10n {vdd} 1910.00n {vdd} 1910.10n 0 1920.00n 0 1920.10n {vdd} 1930.00n {vdd}
+ 1930.10n 0 1940.00n 0 1940.10n {vdd} 1950.00n {vdd} 1950.10n 0 1960.00n 0 1960.10n {vdd} 1970.00n {vdd}
+ 1970.10n 0 1980.00n 0 1980.10n {vdd} 1990.00n {vdd} 1990.10n 0 2000.00n 0 2000.10n {vdd} 2010.00n {vdd}
+ 2010.10n 0 2050.00n 0 2050.10n {vdd} 2060.00n {vdd} 2060.10n 0 2070.00n 0 2070.10n {vdd} 2080.00n {vdd}
+ 2080.10n 0 2090.00n 0 2090.10n {vdd} 2100.00n {vdd} 2100.10n 0 2110.00n 0 2110.10n {vdd} 2120.00n {vdd}
+ 2120.10n 0 2130.00n 0 2130.10n {vdd} 2140.00n {vdd} 2140.10n 0 2150.00n 0 2150.10n {vdd} 2160.00n {vdd}
+ 2160.10n 0 2170.00n 0 2170.10n {vdd} 2180.00n {vdd} 2180.10n 0 2190.00n 0 2190.10n {vdd} 2200.00n {vdd}
+ 2200.10n 0 2210.00n 0 2210.10n {vdd} 2220.00n {vdd} 2220.10n 0 2230.00n 0 2230.10n {vdd} 2240.00n {vdd}
+ 2240.10n 0 2250.00n 0 2250.10n {vdd} 2260.00n {vdd} 2260.10n 0 2300.00n 0 2300.10n {vdd} 2310.00n {vdd}
+ 2310.10n 0 2320.00n 0 2320.10n {vdd} 2330.00n {vdd} 2330.10n 0 2340.00n 0 2340.10n {vdd} 2350.00n {vdd}
+ 2350.10n 0 2360.00n 0 2360.10n {vdd} 2370.00n {vdd} 2370.10n 0 2380.00n 0 2380.10n {vdd} 2390.00n {vdd}
+ 2390.10n 0 2400.00n 0 2400.10n {vdd} 2410.00n {vdd} 2410.10n 0 2420.00n 0 2420.10n {vdd} 2430.00n {vdd}
+ 2430.10n 0 2440.00n 0 2440.10n {vdd} 2450.00n {vdd} 2450.10n 0 2460.00n 0 2460.10n {vdd} 2470.00n {vdd}
+ 2470.10n 0 2480.00n 0 2480.10n {vdd} 2490.00n {vdd} 2490.10n 0 2500.00n 0 2500.10n {vdd} 2510.00n {vdd}
+ 2510.10n 0 2550.00n 0 2550.10n {vdd} 2560.00n {vdd} 2560.10n 0 2570.00n 0 2570.10n {vdd} 2580.00n {vdd}
+ 2580.10n 0 2590.00n 0 2590.10n {vdd} 2600.00n {vdd} 2600.10n 0 2610.00n 0 2610.10n {vdd} 2620.00n {vdd}
+ 2620.10n 0 2630.00n 0 2630.10n {vdd} 2640.00n {vdd} 2640.10n 0 2650.00n 0 2650.10n {vdd} 2660.00n {vdd}
+ 2660.10n 0 2670.00n 0 2670.10n {vdd} 2680.00n {vdd} 2680.10n 0 2690.00n 0 2690.10n {vdd} 2700.00n {vdd}
+ 2700.10n 0 2710.00n 0 2710.10n {vdd} 2720.00n {vdd} 2720.10n 0 2730.00n 0 2730.10n {vdd} 2740.00n {vdd}
+ 2740.10n 0 2750.00n 0 2750.10n {vdd} 2760.00n {vdd} 2760.10n 0 2800.00n 0 2800.10n {vdd} 2810.00n {vdd}
+ 2810.10n 0 2820.00n 0 2820.10n {vdd} 2830.00n {vdd} 2830.10n 0 2840.00n 0 2840.10n {vdd} 2850.00n {vdd}
+ 2850.10n 0 2860.00n 0 2860.10n {vdd} 2870.00n {vdd} 2870.10n 0 2880.00n 0 2880.10n {vdd} 2890.00n {vdd}
+ 2890.10n 0 2900.00n 0 2900.10n {vdd} 2910.00n {vdd} 2910.10n 0 2920.00n 0 2920.10n {vdd} 2930.00n {vdd}
+ 2930.10n 0 2940.00n 0 2940.10n {vdd} 2950.00n {vdd} 2950.10n 0 2960.00n 0 2960.10n {vdd} 2970.00n {vdd}
+ 2970.10n 0 2980.00n 0 2980.10n {vdd} 2990.00n {vdd} 2990.10n 0 3000.00n 0 3000.10n {vdd} 3010.00n {vdd}
+ 3010.10n 0 3050.00n 0 3050.10n {vdd} 3060.00n {vdd} 3060.10n 0 3070.00n 0 3070.10n {vdd} 3080.00n {vdd}
+ 3080.10n 0 3090.00n 0 3090.10n {vdd} 3100.00n {vdd} 3100.10n 0 3110.00n 0 3110.10n {vdd} 3120.00n {vdd}
+ 3120.10n 0 3130.00n 0 3130.10n {vdd} 3140.00n {vdd} 3140.10n 0 3150.00n 0 3150.10n {vdd} 3160.00n {vdd}
+ 3160.10n 0 3170.00n 0 3170.10n {vdd} 3180.00n {vdd} 3180.10n 0 3190.00n 0 3190.10n {vdd} 3200.00n {vdd}
+ 3200.10n 0 3210.00n 0 3210.10n {vdd} 3220.00n {vdd} 3220.10n 0 3230.00n 0 3230.10n {vdd} 3240.00n {vdd}
+ 3240.10n 0 3250.00n 0 3250.10n {vdd} 3260.00n {vdd} 3260.10n 0 3300.00n 0 3300.10n {vdd} 3310.00n {vdd}
+ 3310.10n 0 3320.00n 0 3320.10n {vdd} 3330.00n {vdd} 3330.10n 0 3340.00n 0 3340.10n {vdd} 3350.00n {vdd}
+ 3350.10n 0 3360.00n 0 3360.10n {vdd} 3370.00n {vdd} 3370.10n 0 3380.00n 0 3380.10n {vdd} 3390.00n {vdd}
+ 3390.10n 0 3400.00n 0 3400.10n {vdd} 3410.00n {vdd} 3410.10n 0 3420.00n 0 3420.10n {vdd} 3430.00n {vdd}
+ 3430.10n 0 3440.00n 0 3440.10n {vdd} 3450.00n {vdd} 3450.10n 0 3460.00n 0 3460.10n {vdd} 3470.00n {vdd}
+ 3470.10n 0 3480.00n 0 3480.10n {vdd} 3490.00n {vdd} 3490.10n 0 3500.00n 0 3500.10n {vdd} 3510.00n {vdd}
+ 3510.10n 0 3550.00n 0 3550.10n {vdd} 3560.00n {vdd} 3560.10n 0 3570.00n 0 3570.10n {vdd} 3580.00n {vdd}
+ 3580.10n 0 3590.00n 0 3590.10n {vdd} 3600.00n {vdd} 3600.10n 0 3610.00n 0 3610.10n {vdd} 3620.00n {vdd}
+ 3620.10n 0 3630.00n 0 3630.10n {vdd} 3640.00n {vdd} 3640.10n 0 3650.00n 0 3650.10n {vdd} 3660.00n {vdd}
+ 3660.10n 0 3670.00n 0 3670.10n {vdd} 3680.00n {vdd} 3680.10n 0 3690.00n 0 3690.10n {vdd} 3700.00n {vdd}
+ 3700.10n 0 3710.00n 0 3710.10n {vdd} 3720.00n {vdd} 3720.10n 0 3730.00n 0 3730.10n {vdd} 3740.00n {vdd}
+ 3740.10n 0 3750.00n 0 3750.10n {vdd} 3760.00n {vdd} 3760.10n 0 3800.00n 0 3800.10n {vdd} 3810.00n {vdd}
+ 3810.10n 0 3820.00n 0 3820.10n {vdd} 3830.00n {vdd} 3830.10n 0 3840.00n 0 3840.10n {vdd} 3850.00n {vdd}
+ 3850.10n 0 3860.00n 0 3860.10n {vdd} 3870.00n {vdd} 3870.10n 0 3880.00n 0 3880.10n {vdd} 3890.00n {vdd}
+ 3890.10n 0 3900.00n 0 3900.10n {vdd} 3910.00n {vdd} 3910.10n 0 3920.00n 0 3920.10n {vdd} 3930.00n {vdd}
+ 3930.10n 0 3940.00n 0 3940.10n {vdd} 3950.00n {vdd} 3950.10n 0 3960.00n 0 3960.10n {vdd} 3970.00n {vdd}
+ 3970.10n 0 3980.00n 0 3980.10n {vdd} 3990.00n {vdd} 3990.10n 0 4000.00n 0 4000.10n {vdd} 4010.00n {vdd}
+ 4010.10n 0 4050.00n 0 4050.10n {vdd} 4060.00n {vdd} 4060.10n 0 4070.00n 0 4070.10n {vdd} 4080.00n {vdd}
+ 4080.10n 0 4090.00n 0 4090.10n {vdd} 4100.00n {vdd} 4100.10n 0 4110.00n 0 4110.10n {vdd} 4120.00n {vdd}
+ 4120.10n 0 4130.00n 0 4130.10n {vdd} 4140.00n {vdd} 4140.10n 0 4150.00n 0 4150.10n {vdd} 4160.00n {vdd}
+ 4160.10n 0 4170.00n 0 4170.10n {vdd} 4180.00n {vdd} 4180.10n 0 4190.00n 0 4190.10n {vdd} 4200.00n {vdd}
+ 4200.10n 0 4210.00n 0 4210.10n {vdd} 4220.00n {vdd} 4220.10n 0 4230.00n 0 4230.10n {vdd} 4240.00n {vdd}
+ 4240.10n 0 4250.00n 0 4250.10n {vdd} 4260.00n {vdd} 4260.10n 0 4300.00n 0 4300.10n {vdd} 4310.00n {vdd}
+ 4310.10n 0 4320.00n 0 4320.10n {vdd} 4330.00n {vdd} 4330.10n 0 4340.00n 0 4340.10n {vdd} 4350.00n {vdd}
+ 4350.10n 0 4360.00n 0 4360.10n {vdd} 4370.00n {vdd} 4370.10n 0 4380.00n 0 4380.10n {vdd} 4390.00n {vdd}
+ 4390.10n 0 4400.00n 0 4400.10n {vdd} 4410.00n {vdd} 4410.10n 0 4420.00n 0 4420.10n {vdd} 4430.00n {vdd}
+ 4430.10n 0 4440.00n 0 4440.10n {vdd} 4450.00n {vdd} 4450.10n 0 4460.00n 0 4460.10n {vdd} 4470.00n {vdd}
+ 4470.10n 0 4480.00n 0 4480.10n {vdd} 4490.00n {vdd} 4490.10n 0 4500.00n 0 4500.10n {vdd} 4510.00n {vdd}
+ 4510.10n 0 4550.00n 0 4550.10n {vdd} 4560.00n {vdd} 4560.10n 0 4570.00n 0 4570.10n {vdd} 4580.00n {vdd}
+ 4580.10n 0 4590.00n 0 4590.10n {vdd} 4600.00n {vdd} 4600.10n 0 4610.00n 0 4610.10n {vdd} 4620.00n {vdd}
+ 4620.10n 0 4630.00n 0 4630.10n {vdd} 4640.00n {vdd} 4640.10n 0 4650.00n 0 4650.10n {vdd} 4660.00n {vdd}
+ 4660.10n 0 4670.00n 0 4670.10n {vdd} 4680.00n {vdd} 4680.10n 0 4690.00n 0 4690.10n {vdd} 4700.00n {vdd}
+ 4700.10n 0 4710.00n 0 4710.10n {vdd} 4720.00n {vdd} 4720.10n 0 4730.00n 0 4730.10n {vdd} 4740.00n {vdd}
+ 4740.10n 0 4750.00n 0 4750.10n {vdd} 4760.00n {vdd} 4760.10n 0 4800.00n 0 4800.10n {vdd} 4810.00n {vdd}
+ 4810.10n 0 4820.00n 0 4820.10n {vdd} 4830.00n {vdd} 4830.10n 0 4840.00n 0 4840.10n {vdd} 4850.00n {vdd}
+ 4850.10n 0 4860.00n 0 4860.10n {vdd} 4870.00n {vdd} 4870.10n 0 4880.00n 0 4880.10n {vdd} 4890.00n {vdd}
+ 4890.10n 0 4900.00n 0 4900.10n {vdd} 4910.00n {vdd} 4910.10n 0 4920.00n 0 4920.10n {vdd} 4930.00n {vdd}
+ 4930.10n 0 4940.00n 0 4940.10n {vdd} 4950.00n {vdd} 4950.10n 0 4960.00n 0 4960.10n {vdd} 4970.00n {vdd}
+ 4970.10n 0 4980.00n 0 4980.10n {vdd} 4990.00n {vdd} 4990.10n 0 5000.00n 0 5000.10n {vdd} 5010.00n {vdd}
+ 5010.10n 0 5050.00n 0 5050.10n {vdd} 5060.00n {vdd} 5060.10n 0 5070.00n 0 5070.10n {vdd} 5080.00n {vdd}
+ 5080.10n 0 5090.00n 0 5090.10n {vdd} 5100.00n {vdd} 5100.10n 0 5110.00n 0 5110.10n {vdd} 5120.00n {vdd}
+ 5120.10n 0 5130.00n 0 5130.10n {vdd} 5140.00n {vdd} 5140.10n 0 5150.00n 0 5150.10n {vdd} 5160.00n {vdd}
+ 5160.10n 0 5170.00n 0 5170.10n {vdd} 5180.00n {vdd} 5180.10n 0 5190.00n 0 5190.10n {vdd} 5200.00n {vdd}
+ 5200.10n 0 5210.00n 0 5210.10n {vdd} 5220.00n {vdd} 5220.10n 0 5230.00n 0 5230.10n {vdd} 5240.00n {vdd}
+ 5240.10n 0 5250.00n 0 5250.10n {vdd} 5260.00n {vdd} 5260.10n 0 5300.00n 0 5300.10n {vdd} 5310.00n {vdd}
+ 5310.10n 0 5320.00n 0 5320.10n {vdd} 5330.00n {vdd} 5330.10n 0 5340.00n 0 5340.10n {vdd} 5350.00n {vdd}
+ 5350.10n 0 5360.00n 0 5360.10n {vdd} 5370.00n {vdd} 5370.10n 0 5380.00n 0 5380.10n {vdd} 5390.00n {vdd}
+ 5390.10n 0 5400.00n 0 5400.10n {vdd} 5410.00n {vdd} 5410.10n 0 5420.00n 0 5420.10n {vdd} 5430.00n {vdd}
+ 5430.10n 0 5440.00n 0 5440.10n {vdd} 5450.00n {vdd} 5450.10n 0 5460.00n 0 5460.10n {vdd} 5470.00n {vdd}
+ 5470.10n 0 5480.00n 0 5480.10n {vdd} 5490.00n {vdd} 5490.10n 0 5500.00n 0 5500.10n {vdd} 5510.00n {vdd}
+ 5510.10n 0 5550.00n 0 5550.10n {vdd} 5560.00n {vdd} 5560.10n 0 5570.00n 0 5570.10n {vdd} 5580.00n {vdd}
+ 5580.10n 0 5590.00n 0 5590.10n {vdd} 5600.00n {vdd} 5600.10n 0 5610.00n 0 5610.10n {vdd} 5620.00n {vdd}
+ 5620.10n 0 5630.00n 0 5630.10n {vdd} 5640.00n {vdd} 5640.10n 0 5650.00n 0 5650.10n {vdd} 5660.00n {vdd}
+ 5660.10n 0 5670.00n 0 5670.10n {vdd} 5680.00n {vdd} 5680.10n 0 5690.00n 0 5690.10n {vdd} 5700.00n {vdd}
+ 5700.10n 0 5710.00n 0 5710.10n {vdd} 5720.00n {vdd} 5720.10n 0 5730.00n 0 5730.10n {vdd} 5740.00n {vdd}
+ 5740.10n 0 5750.00n 0 5750.10n {vdd} 5760.00n {vdd} 5760.10n 0 5800.00n 0 5800.10n {vdd} 5810.00n {vdd}
+ 5810.10n 0 5820.00n 0 5820.10n {vdd} 5830.00n {vdd} 5830.10n 0 5840.00n 0 5840.10n {vdd} 5850.00n {vdd}
+ 5850.10n 0 5860.00n 0 5860.10n {vdd} 5870.00n {vdd} 5870.10n 0 5880.00n 0 5880.10n {vdd} 5890.00n {vdd}
+ 5890.10n 0 5900.00n 0 5900.10n {vdd} 5910.00n {vdd} 5910.10n 0 5920.00n 0 5920.10n {vdd} 5930.00n {vdd}
+ 5930.10n 0 5940.00n 0 5940.10n {vdd} 5950.00n {vdd} 5950.10n 0 5960.00n 0 5960.10n {vdd} 5970.00n {vdd}
+ 5970.10n 0 5980.00n 0 5980.10n {vdd} 5990.00n {vdd} 5990.10n 0 6000.00n 0 6000.10n {vdd} 6010.00n {vdd}
+ 6010.10n 0 6050.00n 0 6050.10n {vdd} 6060.00n {vdd} 6060.10n 0 6070.00n 0 6070.10n {vdd} 6080.00n {vdd}
+ 6080.10n 0 6090.00n 0 6090.10n {vdd} 6100.00n {vdd} 6100.10n 0 6110.00n 0 6110.10n {vdd} 6120.00n {vdd}
+ 6120.10n 0 6130.00n 0 6130.10n {vdd} 6140.00n {vdd} 6140.10n 0 6150.00n 0 6150.10n {vdd} 6160.00n {vdd}
+ 6160.10n 0 6170.00n 0 6170.10n {vdd} 6180.00n {vdd} 6180.10n 0 6190.00n 0 6190.10n {vdd} 6200.00n {vdd}
+ 6200.10n 0 6210.00n 0 6210.10n {vdd} 6220.00n {vdd} 6220.10n 0 6230.00n 0 6230.10n {vdd} 6240.00n {vdd}
+ 6240.10n 0 6250.00n 0 6250.10n {vdd} 6260.00n {vdd} 6260.10n 0 6300.00n 0 6300.10n {vdd} 6310.00n {vdd}
+ 6310.10n 0 6320.00n 0 6320.10n {vdd} 6330.00n {vdd} 6330.10n 0 6340.00n 0 6340.10n {vdd} 6350.00n {vdd}
+ 6350.10n 0 6360.00n 0 6360.10n {vdd} 6370.00n {vdd} 6370.10n 0 6380.00n 0 6380.10n {vdd} 6390.00n {vdd}
+ 6390.10n 0 6400.00n 0 6400.10n {vdd} 6410.00n {vdd} 6410.10n 0 6420.00n 0 6420.10n {vdd} 6430.00n {vdd}
+ 6430.10n 0 6440.00n 0 6440.10n {vdd} 6450.00n {vdd} 6450.10n 0 6460.00n 0 6460.10n {vdd} 6470.00n {vdd}
+ 6470.10n 0 6480.00n 0 6480.10n {vdd} 6490.00n {vdd} 6490.10n 0 6500.00n 0 6500.10n {vdd} 6510.00n {vdd}
+ 6510.10n 0 6550.00n 0 6550.10n {vdd} 6560.00n {vdd} 6560.10n 0 6570.00n 0 6570.10n {vdd} 6580.00n {vdd}
+ 6580.10n 0 6590.00n 0 6590.10n {vdd} 6600.00n {vdd} 6600.10n 0 6610.00n 0 6610.10n {vdd} 6620.00n {vdd}
+ 6620.10n 0 6630.00n 0 6630.10n {vdd} 6640.00n {vdd} 6640.10n 0 6650.00n 0 6650.10n {vdd} 6660.00n {vdd}
+ 6660.10n 0 6670.00n 0 6670.10n {vdd} 6680.00n {vdd} 6680.10n 0 6690.00n 0 6690.10n {vdd} 6700.00n {vdd}
+ 6700.10n 0 6710.00n 0 6710.10n {vdd} 6720.00n {vdd} 6720.10n 0 6730.00n 0 6730.10n {vdd} 6740.00n {vdd}
+ 6740.10n 0 6750.00n 0 6750.10n {vdd} 6760.00n {vdd} 6760.10n 0 6800.00n 0 6800.10n {vdd} 6810.00n {vdd}
+ 6810.10n 0 6820.00n 0 6820.10n {vdd} 6830.00n {vdd} 6830.10n 0 6840.00n 0 6840.10n {vdd} 6850.00n {vdd}
+ 6850.10n 0 6860.00n 0 6860.10n {vdd} 6870.00n {vdd} 6870.10n 0 6880.00n 0 6880.10n {vdd} 6890.00n {vdd}
+ 6890.10n 0 6900.00n 0 6900.10n {vdd} 6910.00n {vdd} 6910.10n 0 6920.00n 0 6920.10n {vdd} 6930.00n {vdd}
+ 6930.10n 0 6940.00n 0 6940.10n {vdd} 6950.00n {vdd} 6950.10n 0 6960.00n 0 6960.10n {vdd} 6970.00n {vdd}
+ 6970.10n 0 6980.00n 0 6980.10n {vdd} 6990.00n {vdd} 6990.10n 0 7000.00n 0 7000.10n {vdd} 7010.00n {vdd}
+ 7010.10n 0 7050.00n 0 7050.10n {vdd} 7060.00n {vdd} 7060.10n 0 7070.00n 0 7070.10n {vdd} 7080.00n {vdd}
+ 7080.10n 0 7090.00n 0 7090.10n {vdd} 7100.00n {vdd} 7100.10n 0 7110.00n 0 7110.10n {vdd} 7120.00n {vdd}
+ 7120.10n 0 7130.00n 0 7130.10n {vdd} 7140.00n {vdd} 7140.10n 0 7150.00n 0 7150.10n {vdd} 7160.00n {vdd}
+ 7160.10n 0 7170.00n 0 7170.10n {vdd} 7180.00n {vdd} 7180.10n 0 7190.00n 0 7190.10n {vdd} 7200.00n {vdd}
+ 7200.10n 0 7210.00n 0 7210.10n {vdd} 7220.00n {vdd} 7220.10n 0 7230.00n 0 7230.10n {vdd} 7240.00n {vdd}
+ 7240.10n 0 7250.00n 0 7250.10n {vdd} 7260.00n {vdd} 7260.10n 0 7300.00n 0 7300.10n {vdd} 7310.00n {vdd}
+ 7310.10n 0 7320.00n 0 7320.10n {vdd} 7330.00n {vdd} 7330.10n 0 7340.00n 0 7340.10n {vdd} 7350.00n {vdd}
+ 7350.10n 0 7360.00n 0 7360.10n {vdd} 7370.00n {vdd} 7370.10n 0 7380.00n 0 7380.10n {vdd} 7390.00n {vdd}
+ 7390.10n 0 7400.00n 0 7400.10n {vdd} 7410.00n {vdd} 7410.10n 0 7420.00n 0 7420.10n {vdd} 7430.00n {vdd}
+ 7430.10n 0 7440.00n 0 7440.10n {vdd} 7450.00n {vdd} 7450.10n 0 7460.00n 0 7460.10n {vdd} 7470.00n {vdd}
+ 7470.10n 0 7480.00n 0 7480.10n {vdd} 7490.00n {vdd} 7490.10n 0 7500.00n 0 7500.10n {vdd} 7510.00n {vdd}
+ 7510.10n 0 7550.00n 0 7550.10n {vdd} 7560.00n {vdd} 7560.10n 0 7570.00n 0 7570.10n {vdd} 7580.00n {vdd}
+ 7580.10n 0 7590.00n 0 7590.10n {vdd} 7600.00n {vdd} 7600.10n 0 7610.00n 0 7610.10n {vdd} 7620.00n {vdd}
+ 7620.10n 0 7630.00n 0 7630.10n {vdd} 7640.00n {vdd} 7640.10n 0 7650.00n 0 7650.10n {vdd} 7660.00n {vdd}
+ 7660.10n 0 7670.00n 0 7670.10n {vdd} 7680.00n {vdd} 7680.10n 0 7690.00n 0 7690.10n {vdd} 7700.00n {vdd}
+ 7700.10n 0 7710.00n 0 7710.10n {vdd} 7720.00n {vdd} 7720.10n 0 7730.00n 0 7730.10n {vdd} 7740.00n {vdd}
+ 7740.10n 0 7750.00n 0 7750.10n {vdd} 7760.00n {vdd} 7760.10n 0 7800.00n 0 7800.10n {vdd} 7810.00n {vdd}
+ 7810.10n 0 7820.00n 0 7820.10n {vdd} 7830.00n {vdd} 7830.10n 0 7840.00n 0 7840.10n {vdd} 7850.00n {vdd}
+ 7850.10n 0 7860.00n 0 7860.10n {vdd} 7870.00n {vdd} 7870.10n 0 7880.00n 0 7880.10n {vdd} 7890.00n {vdd}
+ 7890.10n 0 7900.00n 0 7900.10n {vdd} 7910.00n {vdd} 7910.10n 0 7920.00n 0 7920.10n {vdd} 7930.00n {vdd}
+ 7930.10n 0 7940.00n 0 7940.10n {vdd} 7950.00n {vdd} 7950.10n 0 7960.00n 0 7960.10n {vdd} 7970.00n {vdd}
+ 7970.10n 0 7980.00n 0 7980.10n {vdd} 7990.00n {vdd} 7990.10n 0 8000.00n 0 8000.10n {vdd} 8010.00n {vdd}
+ 8010.10n 0 8050.00n 0 8050.10n {vdd} 8060.00n {vdd} 8060.10n 0 8070.00n 0 8070.10n {vdd} 8080.00n {vdd}
+ 8080.10n 0 8090.00n 0 8090.10n {vdd} 8100.00n {vdd} 8100.10n 0 8110.00n 0 8110.10n {vdd} 8120.00n {vdd}
+ 8120.10n 0 8130.00n 0 8130.10n {vdd} 8140.00n {vdd} 8140.10n 0 8150.00n 0 8150.10n {vdd} 8160.00n {vdd}
+ 8160.10n 0 8170.00n 0 8170.10n {vdd} 8180.00n {vdd} 8180.10n 0 8190.00n 0 8190.10n {vdd} 8200.00n {vdd}
+ 8200.10n 0 8240.00n 0 8240.10n {vdd} 8250.00n {vdd} 8250.10n 0 8260.00n 0 8260.10n {vdd} 8270.00n {vdd}
+ 8270.10n 0 8280.00n 0 8280.10n {vdd} 8290.00n {vdd} 8290.10n 0 8300.00n 0 8300.10n {vdd} 8310.00n {vdd}
+ 8310.10n 0 8320.00n 0 8320.10n {vdd} 8330.00n {vdd} 8330.10n 0 8340.00n 0 8340.10n {vdd} 8350.00n {vdd}
+ 8350.10n 0 8360.00n 0 8360.10n {vdd} 8370.00n {vdd} 8370.10n 0 8380.00n 0 8380.10n {vdd} 8390.00n {vdd}
+ 8390.10n 0 8400.00n 0 8400.10n {vdd} 8410.00n {vdd} 8410.10n 0 8420.00n 0 8420.10n {vdd} 8430.00n {vdd}
+ 8430.10n 0 8440.00n 0 8440.10n {vdd} 8450.00n {vdd} 8450.10n 0 8460.00n 0 8460.10n {vdd} 8470.00n {vdd}
+ 8470.10n 0)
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
vsdi sdi 0 pwl(
+ 0.00n 0 140.00n 0 140.10n {vdd} 160.00n {vdd} 160.10n 0 180.00n 0 180.10n {vdd} 220.00n {vdd}
+ 220.10n 0 370.00n 0 370.10n {vdd} 450.00n {vdd} 450.10n 0 490.00n 0 490.10n {vdd} 540.00n {vdd}
+ 540.10n 0 600.00n 0 600.10n {vdd} 620.00n {vdd} 620.10n 0 640.00n 0 640.10n {vdd} 660.00n {vdd}
+ 660.10n 0 720.00n 0 720.10n {vdd} 740.00n {vdd} 740.10n 0 850.00n 0 850.10n {vdd} 910.00n {vdd}
+ 910.10n 0 930.00n 0 930.10n {vdd} 1040.00n {vdd} 1040.10n 0 1080.00n 0 1080.10n {vdd} 1100.00n {vdd}
+ 1100.10n 0 1140.00n 0 1140.10n {vdd} 1220.00n {vdd} 1220.10n 0 1330.00n 0 1330.10n {vdd} 1350.00n {vdd}
+ 1350.10n 0 1370.00n 0 1370.10n {vdd} 1410.00n {vdd} 1410.10n 0 1450.00n 0 1450.10n {vdd} 1470.00n {vdd}
+ 1470.10n 0 1490.00n 0 1490.10n {vdd} 1540.00n {vdd} 1540.10n 0 1580.00n 0 1580.10n {vdd} 1620.00n {vdd}
+ 1620.10n 0 1640.00n 0 1640.10n {vdd} 1680.00n {vdd} 1680.10n 0 1720.00n 0 1720.10n {vdd} 1740.00n {vdd}
+ 1740.10n 0 1830.00n 0 1830.10n {vdd} 1890.00n {vdd} 1890.10n 0 1910.00n 0 1910.10n {vdd} 1950.00n {vdd}
+ 1950.10n 0 1970.00n 0 1970.10n {vdd} 2040.00n {vdd} 2040.10n 0 2060.00n 0 2060.10n {vdd} 2080.00n {vdd}
+ 2080.10n 0 2140.00n 0 2140.10n {vdd} 2160.00n {vdd} 2160.10n 0 2180.00n 0 2180.10n {vdd} 2200.00n {vdd}
+ 2200.10n 0 2310.00n 0 2310.10n {vdd} 2330.00n {vdd} 2330.10n 0 2370.00n 0 2370.10n {vdd} 2430.00n {vdd}
+ 2430.10n 0 2450.00n 0 2450.10n {vdd} 2470.00n {vdd} 2470.10n 0 2490.00n 0 2490.10n {vdd} 2540.00n {vdd}
+ 2540.10n 0 2560.00n 0 2560.10n {vdd} 2580.00n {vdd} 2580.10n 0 2600.00n 0 2600.10n {vdd} 2620.00n {vdd}
+ 2620.10n 0 2660.00n 0 2660.10n {vdd} 2740.00n {vdd} 2740.10n 0 2810.00n 0 2810.10n {vdd} 2830.00n {vdd}
+ 2830.10n 0 2850.00n 0 2850.10n {vdd} 2910.00n {vdd} 2910.10n 0 2930.00n 0 2930.10n {vdd} 2950.00n {vdd}
+ 2950.10n 0 2970.00n 0 2970.10n {vdd} 3040.00n {vdd} 3040.10n 0 3060.00n 0 3060.10n {vdd} 3100.00n {vdd}
+ 3100.10n 0 3140.00n 0 3140.10n {vdd} 3200.00n {vdd} 3200.10n 0 3310.00n 0 3310.10n {vdd} 3350.00n {vdd}
+ 3350.10n 0 3370.00n 0 3370.10n {vdd} 3410.00n {vdd} 3410.10n 0 3490.00n 0 3490.10n {vdd} 3540.00n {vdd}
+ 3540.10n 0 3560.00n 0 3560.10n {vdd} 3620.00n {vdd} 3620.10n 0 3640.00n 0 3640.10n {vdd} 3660.00n {vdd}
+ 3660.10n 0 3680.00n 0 3680.10n {vdd} 3740.00n {vdd} 3740.10n 0 3810.00n 0 3810.10n {vdd} 3950.00n {vdd}
+ 3950.10n 0 3970.00n 0 3970.10n {vdd} 4060.00n {vdd} 4060.10n 0 4140.00n 0 4140.10n {vdd} 4160.00n {vdd}
+ 4160.10n 0 4200.00n 0 4200.10n {vdd} 4220.00n {vdd} 4220.10n 0 4290.00n 0 4290.10n {vdd} 4310.00n {vdd}
+ 4310.10n 0 4370.00n 0 4370.10n {vdd} 4430.00n {vdd} 4430.10n 0 4490.00n 0 4490.10n {vdd} 4560.00n {vdd}
+ 4560.10n 0 4600.00n 0 4600.10n {vdd} 4620.00n {vdd} 4620.10n 0 4640.00n 0 4640.10n {vdd} 4740.00n {vdd}
+ 4740.10n 0 4790.00n 0 4790.10n {vdd} 4810.00n {vdd} 4810.10n 0 4850.00n 0 4850.10n {vdd} 4910.00n {vdd}
+ 4910.10n 0 4950.00n 0 4950.10n {vdd} 5060.00n {vdd} 5060.10n 0 5080.00n 0 5080.10n {vdd} 5100.00n {vdd}
+ 5100.10n 0 5140.00n 0 5140.10n {vdd} 5180.00n {vdd} 5180.10n 0 5200.00n 0 5200.10n {vdd} 5220.00n {vdd}
+ 5220.10n 0 5290.00n 0 5290.10n {vdd} 5310.00n {vdd} 5310.10n 0 5330.00n 0 5330.10n {vdd} 5350.00n {vdd}
+ 5350.10n 0 5370.00n 0 5370.10n {vdd} 5390.00n {vdd} 5390.10n 0 5410.00n 0 5410.10n {vdd} 5470.00n {vdd}
+ 5470.10n 0 5490.00n 0 5490.10n {vdd} 5560.00n {vdd} 5560.10n 0 5580.00n 0 5580.10n {vdd} 5620.00n {vdd}
+ 5620.10n 0 5640.00n 0 5640.10n {vdd} 5660.00n {vdd} 5660.10n 0 5680.00n 0 5680.10n {vdd} 5700.00n {vdd}
+ 5700.10n 0 5720.00n 0 5720.10n {vdd} 5740.00n {vdd} 5740.10n 0 5790.00n 0 5790.10n {vdd} 5810.00n {vdd}
+ 5810.10n 0 5830.00n 0 5830.10n {vdd} 5930.00n {vdd} 5930.10n 0 5950.00n 0 5950.10n {vdd} 6080.00n {vdd}
+ 6080.10n 0 6140.00n 0 6140.10n {vdd} 6160.00n {vdd} 6160.10n 0 6290.00n 0 6290.10n {vdd} 6330.00n {vdd}
+ 6330.10n 0 6370.00n 0 6370.10n {vdd} 6410.00n {vdd} 6410.10n 0 6430.00n 0 6430.10n {vdd} 6470.00n {vdd}
+ 6470.10n 0 6490.00n 0 6490.10n {vdd} 6580.00n {vdd} 6580.10n 0 6600.00n 0 6600.10n {vdd} 6620.00n {vdd}
+ 6620.10n 0 6640.00n 0 6640.10n {vdd} 6700.00n {vdd} 6700.10n 0 6720.00n 0 6720.10n {vdd} 6740.00n {vdd}
+ 6740.10n 0 6790.00n 0 6790.10n {vdd} 6830.00n {vdd} 6830.10n 0 6850.00n 0 6850.10n {vdd} 6910.00n {vdd}
+ 6910.10n 0 6970.00n 0 6970.10n {vdd} 7100.00n {vdd} 7100.10n 0 7140.00n 0 7140.10n {vdd} 7180.00n {vdd}
+ 7180.10n 0 7290.00n 0 7290.10n {vdd} 7350.00n {vdd} 7350.10n 0 7370.00n 0 7370.10n {vdd} 7470.00n {vdd}
+ 7470.10n 0 7490.00n 0 7490.10n {vdd} 7620.00n {vdd} 7620.10n 0 7640.00n 0 7640.10n {vdd} 7660.00n {vdd}
+ 7660.10n 0 7700.00n 0 7700.10n {vdd} 7740.00n {vdd} 7740.10n 0 7790.00n 0 7790.10n {vdd} 7930.00n {vdd}
+ 7930.10n 0 7970.00n 0 7970.10n {vdd} 8040.00n {vdd} 8040.10n 0 8060.00n 0 8060.10n {vdd} 8100.00n {vdd}
+ 8100.10n 0 8120.00n 0 8120.10n {vdd} 8140.00n {vdd} 8140.10n 0 8160.00n 0 8160.10n {vdd} 8250.00n {vdd}
+ 8250.10n 0 8270.00n 0 8270.10n {vdd} 8310.00n {vdd} 8310.10n 0 8350.00n 0 8350.10n {vdd} 8370.00n {vdd}
+ 8370.10n 0 8390.00n 0 8390.10n {vdd} 8410.00n {vdd} 8410.10n 0 8430.00n 0 8430.10n {vdd})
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
