esswin hysteresis bench: trip points from both presets in sense mode and at each window reference
.include $ROOT/benches/tb_cells.sp

VDD vdd 0 pwl(0 0 1n {vdd})

* the column's read bitline: 16 read ports, the precharge and keeper held off, the
* keeper's sense inverter and wire, 24.4 fF in all with the level switch. that is
* the schematic comparator's sampled reference without its wiring, so the kick is
* common mode as in the extracted column, where 31.5 fF of bitline meets 31.8 fF
* of sampled reference. port 0 is a cell holding 0, whose wordline the bench
* raises for a read of 0
.subckt tb_bitline rbl wl vdd vss
xport0 rbl wl cell0 vss sg13_lv_nmos w=0.5u l=0.13u
xcell0 cell0 vdd vss vss sg13_lv_nmos w=0.5u l=0.13u
xport1 rbl vss vss vss sg13_lv_nmos w=0.5u l=0.13u
xport2 rbl vss vss vss sg13_lv_nmos w=0.5u l=0.13u
xport3 rbl vss vss vss sg13_lv_nmos w=0.5u l=0.13u
xport4 rbl vss vss vss sg13_lv_nmos w=0.5u l=0.13u
xport5 rbl vss vss vss sg13_lv_nmos w=0.5u l=0.13u
xport6 rbl vss vss vss sg13_lv_nmos w=0.5u l=0.13u
xport7 rbl vss vss vss sg13_lv_nmos w=0.5u l=0.13u
xport8 rbl vss vss vss sg13_lv_nmos w=0.5u l=0.13u
xport9 rbl vss vss vss sg13_lv_nmos w=0.5u l=0.13u
xport10 rbl vss vss vss sg13_lv_nmos w=0.5u l=0.13u
xport11 rbl vss vss vss sg13_lv_nmos w=0.5u l=0.13u
xport12 rbl vss vss vss sg13_lv_nmos w=0.5u l=0.13u
xport13 rbl vss vss vss sg13_lv_nmos w=0.5u l=0.13u
xport14 rbl vss vss vss sg13_lv_nmos w=0.5u l=0.13u
xport15 rbl vss vss vss sg13_lv_nmos w=0.5u l=0.13u
xprecharge rbl vdd vdd vdd sg13_lv_pmos w=1u l=0.13u
xkeeper rbl vdd vdd vdd sg13_lv_pmos w=0.15u l=0.6u
xsensep vdd rbl vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsensen vss rbl vss vss sg13_lv_nmos w=0.15u l=0.13u
cwire rbl vss 13.9f
cwbl rbl vdd 0.5f
cwblb rbl vdd 0.5f
.ends

* level switch, open while CLK is high, so the bitline floats from the rising edge
* and the comparator sees its own kick. equal devices, so that their charge
* injection cancels; a 2 um pmos lifted the bitline 24 mV as it opened
.subckt tb_level_switch level rbl clk vdd vss
xinv clk clkb vdd vss tb_inv
xn level clkb rbl vss sg13_lv_nmos w=0.5u l=0.13u
xp level clk rbl vdd sg13_lv_pmos w=0.5u l=0.13u
.ends

* the clock runs from 60 ns, once REF has settled from the ramp, and stops for
* 60 ns after each reference change, the sequencer's wait; inputs change 0.3 ns
* after a rising edge, and PVAL is steady a cycle either side of every preset
VCLK clk_in 0 pwl(0 0 59.95n 0 60.05n {vdd} 62.45n {vdd} 62.55n 0 64.95n 0 65.05n {vdd} 67.45n {vdd} 67.55n 0 69.95n 0 70.05n {vdd} 72.45n {vdd} 72.55n 0 74.95n 0 75.05n {vdd} 77.45n {vdd} 77.55n 0 79.95n 0 80.05n {vdd} 82.45n {vdd} 82.55n 0 84.95n 0 85.05n {vdd} 87.45n {vdd} 87.55n 0 89.95n 0 90.05n {vdd} 92.45n {vdd} 92.55n 0 94.95n 0 95.05n {vdd} 97.45n {vdd} 97.55n 0 99.95n 0 100.05n {vdd} 102.45n {vdd} 102.55n 0 104.95n 0 105.05n {vdd} 107.45n {vdd} 107.55n 0 109.95n 0 110.05n {vdd} 112.45n {vdd} 112.55n 0 114.95n 0 115.05n {vdd} 117.45n {vdd} 117.55n 0 119.95n 0 120.05n {vdd} 122.45n {vdd} 122.55n 0 124.95n 0 125.05n {vdd} 127.45n {vdd} 127.55n 0 129.95n 0 130.05n {vdd} 132.45n {vdd} 132.55n 0 134.95n 0 135.05n {vdd} 137.45n {vdd} 137.55n 0 139.95n 0 140.05n {vdd} 142.45n {vdd} 142.55n 0 144.95n 0 145.05n {vdd} 147.45n {vdd} 147.55n 0 149.95n 0 150.05n {vdd} 152.45n {vdd} 152.55n 0 154.95n 0 155.05n {vdd} 157.45n {vdd} 157.55n 0 159.95n 0 160.05n {vdd} 162.45n {vdd} 162.55n 0 164.95n 0 165.05n {vdd} 167.45n {vdd} 167.55n 0 169.95n 0 170.05n {vdd} 172.45n {vdd} 172.55n 0 174.95n 0 175.05n {vdd} 177.45n {vdd} 177.55n 0 179.95n 0 180.05n {vdd} 182.45n {vdd} 182.55n 0 184.95n 0 185.05n {vdd} 187.45n {vdd} 187.55n 0 189.95n 0 190.05n {vdd} 192.45n {vdd} 192.55n 0 194.95n 0 195.05n {vdd} 197.45n {vdd} 197.55n 0 199.95n 0 200.05n {vdd} 202.45n {vdd} 202.55n 0 204.95n 0 205.05n {vdd} 207.45n {vdd} 207.55n 0 209.95n 0 210.05n {vdd} 212.45n {vdd} 212.55n 0 214.95n 0 215.05n {vdd} 217.45n {vdd} 217.55n 0 219.95n 0 220.05n {vdd} 222.45n {vdd} 222.55n 0 224.95n 0 225.05n {vdd} 227.45n {vdd} 227.55n 0 229.95n 0 230.05n {vdd} 232.45n {vdd} 232.55n 0 234.95n 0 235.05n {vdd} 237.45n {vdd} 237.55n 0 239.95n 0 240.05n {vdd} 242.45n {vdd} 242.55n 0 244.95n 0 245.05n {vdd} 247.45n {vdd} 247.55n 0 249.95n 0 250.05n {vdd} 252.45n {vdd} 252.55n 0 254.95n 0 255.05n {vdd} 257.45n {vdd} 257.55n 0 259.95n 0 260.05n {vdd} 262.45n {vdd} 262.55n 0 264.95n 0 265.05n {vdd} 267.45n {vdd} 267.55n 0 269.95n 0 270.05n {vdd} 272.45n {vdd} 272.55n 0 274.95n 0 275.05n {vdd} 277.45n {vdd} 277.55n 0 279.95n 0 280.05n {vdd} 282.45n {vdd} 282.55n 0 284.95n 0 285.05n {vdd} 287.45n {vdd} 287.55n 0 289.95n 0 290.05n {vdd} 292.45n {vdd} 292.55n 0 294.95n 0 295.05n {vdd} 297.45n {vdd} 297.55n 0 299.95n 0 300.05n {vdd} 302.45n {vdd} 302.55n 0 304.95n 0 305.05n {vdd} 307.45n {vdd} 307.55n 0 309.95n 0 310.05n {vdd} 312.45n {vdd} 312.55n 0 314.95n 0 315.05n {vdd} 317.45n {vdd} 317.55n 0 319.95n 0 320.05n {vdd} 322.45n {vdd} 322.55n 0 324.95n 0 325.05n {vdd} 327.45n {vdd} 327.55n 0 329.95n 0 330.05n {vdd} 332.45n {vdd} 332.55n 0 334.95n 0 335.05n {vdd} 337.45n {vdd} 337.55n 0 339.95n 0 340.05n {vdd} 342.45n {vdd} 342.55n 0 344.95n 0 345.05n {vdd} 347.45n {vdd} 347.55n 0 349.95n 0 350.05n {vdd} 352.45n {vdd} 352.55n 0 354.95n 0 355.05n {vdd} 357.45n {vdd} 357.55n 0 359.95n 0 360.05n {vdd} 362.45n {vdd} 362.55n 0 364.95n 0 365.05n {vdd} 367.45n {vdd} 367.55n 0 369.95n 0 370.05n {vdd} 372.45n {vdd} 372.55n 0 374.95n 0 375.05n {vdd} 377.45n {vdd} 377.55n 0 379.95n 0 380.05n {vdd} 382.45n {vdd} 382.55n 0 384.95n 0 385.05n {vdd} 387.45n {vdd} 387.55n 0 389.95n 0 390.05n {vdd} 392.45n {vdd} 392.55n 0 394.95n 0 395.05n {vdd} 397.45n {vdd} 397.55n 0 399.95n 0 400.05n {vdd} 402.45n {vdd} 402.55n 0 464.95n 0 465.05n {vdd} 467.45n {vdd} 467.55n 0 469.95n 0 470.05n {vdd} 472.45n {vdd} 472.55n 0 474.95n 0 475.05n {vdd} 477.45n {vdd} 477.55n 0 479.95n 0 480.05n {vdd} 482.45n {vdd} 482.55n 0 484.95n 0 485.05n {vdd} 487.45n {vdd} 487.55n 0 489.95n 0 490.05n {vdd} 492.45n {vdd} 492.55n 0 494.95n 0 495.05n {vdd} 497.45n {vdd} 497.55n 0 499.95n 0 500.05n {vdd} 502.45n {vdd} 502.55n 0 504.95n 0 505.05n {vdd} 507.45n {vdd} 507.55n 0 509.95n 0 510.05n {vdd} 512.45n {vdd} 512.55n 0 514.95n 0 515.05n {vdd} 517.45n {vdd} 517.55n 0 519.95n 0 520.05n {vdd} 522.45n {vdd} 522.55n 0 524.95n 0 525.05n {vdd} 527.45n {vdd} 527.55n 0 529.95n 0 530.05n {vdd} 532.45n {vdd} 532.55n 0 534.95n 0 535.05n {vdd} 537.45n {vdd} 537.55n 0 539.95n 0 540.05n {vdd} 542.45n {vdd} 542.55n 0 544.95n 0 545.05n {vdd} 547.45n {vdd} 547.55n 0 549.95n 0 550.05n {vdd} 552.45n {vdd} 552.55n 0 554.95n 0 555.05n {vdd} 557.45n {vdd} 557.55n 0 559.95n 0 560.05n {vdd} 562.45n {vdd} 562.55n 0 564.95n 0 565.05n {vdd} 567.45n {vdd} 567.55n 0 569.95n 0 570.05n {vdd} 572.45n {vdd} 572.55n 0 574.95n 0 575.05n {vdd} 577.45n {vdd} 577.55n 0 579.95n 0 580.05n {vdd} 582.45n {vdd} 582.55n 0 584.95n 0 585.05n {vdd} 587.45n {vdd} 587.55n 0 589.95n 0 590.05n {vdd} 592.45n {vdd} 592.55n 0 594.95n 0 595.05n {vdd} 597.45n {vdd} 597.55n 0 599.95n 0 600.05n {vdd} 602.45n {vdd} 602.55n 0 604.95n 0 605.05n {vdd} 607.45n {vdd} 607.55n 0 609.95n 0 610.05n {vdd} 612.45n {vdd} 612.55n 0 614.95n 0 615.05n {vdd} 617.45n {vdd} 617.55n 0 619.95n 0 620.05n {vdd} 622.45n {vdd} 622.55n 0 624.95n 0 625.05n {vdd} 627.45n {vdd} 627.55n 0 629.95n 0 630.05n {vdd} 632.45n {vdd} 632.55n 0 634.95n 0 635.05n {vdd} 637.45n {vdd} 637.55n 0 639.95n 0 640.05n {vdd} 642.45n {vdd} 642.55n 0 644.95n 0 645.05n {vdd} 647.45n {vdd} 647.55n 0 649.95n 0 650.05n {vdd} 652.45n {vdd} 652.55n 0 654.95n 0 655.05n {vdd} 657.45n {vdd} 657.55n 0 659.95n 0 660.05n {vdd} 662.45n {vdd} 662.55n 0 664.95n 0 665.05n {vdd} 667.45n {vdd} 667.55n 0 669.95n 0 670.05n {vdd} 672.45n {vdd} 672.55n 0 674.95n 0 675.05n {vdd} 677.45n {vdd} 677.55n 0 679.95n 0 680.05n {vdd} 682.45n {vdd} 682.55n 0 684.95n 0 685.05n {vdd} 687.45n {vdd} 687.55n 0 689.95n 0 690.05n {vdd} 692.45n {vdd} 692.55n 0 694.95n 0 695.05n {vdd} 697.45n {vdd} 697.55n 0 699.95n 0 700.05n {vdd} 702.45n {vdd} 702.55n 0 764.95n 0 765.05n {vdd} 767.45n {vdd} 767.55n 0 769.95n 0 770.05n {vdd} 772.45n {vdd} 772.55n 0 774.95n 0 775.05n {vdd} 777.45n {vdd} 777.55n 0 779.95n 0 780.05n {vdd} 782.45n {vdd} 782.55n 0 784.95n 0 785.05n {vdd} 787.45n {vdd} 787.55n 0 789.95n 0 790.05n {vdd} 792.45n {vdd} 792.55n 0 794.95n 0 795.05n {vdd} 797.45n {vdd} 797.55n 0 799.95n 0 800.05n {vdd} 802.45n {vdd} 802.55n 0 804.95n 0 805.05n {vdd} 807.45n {vdd} 807.55n 0 809.95n 0 810.05n {vdd} 812.45n {vdd} 812.55n 0 814.95n 0 815.05n {vdd} 817.45n {vdd} 817.55n 0 819.95n 0 820.05n {vdd} 822.45n {vdd} 822.55n 0 824.95n 0 825.05n {vdd} 827.45n {vdd} 827.55n 0 829.95n 0 830.05n {vdd} 832.45n {vdd} 832.55n 0 834.95n 0 835.05n {vdd} 837.45n {vdd} 837.55n 0 839.95n 0 840.05n {vdd} 842.45n {vdd} 842.55n 0 844.95n 0 845.05n {vdd} 847.45n {vdd} 847.55n 0 849.95n 0 850.05n {vdd} 852.45n {vdd} 852.55n 0 854.95n 0 855.05n {vdd} 857.45n {vdd} 857.55n 0 859.95n 0 860.05n {vdd} 862.45n {vdd} 862.55n 0 864.95n 0 865.05n {vdd} 867.45n {vdd} 867.55n 0 869.95n 0 870.05n {vdd} 872.45n {vdd} 872.55n 0 874.95n 0 875.05n {vdd} 877.45n {vdd} 877.55n 0 879.95n 0 880.05n {vdd} 882.45n {vdd} 882.55n 0 884.95n 0 885.05n {vdd} 887.45n {vdd} 887.55n 0 889.95n 0 890.05n {vdd} 892.45n {vdd} 892.55n 0 894.95n 0 895.05n {vdd} 897.45n {vdd} 897.55n 0 899.95n 0 900.05n {vdd} 902.45n {vdd} 902.55n 0 904.95n 0 905.05n {vdd} 907.45n {vdd} 907.55n 0 909.95n 0 910.05n {vdd} 912.45n {vdd} 912.55n 0 914.95n 0 915.05n {vdd} 917.45n {vdd} 917.55n 0 919.95n 0 920.05n {vdd} 922.45n {vdd} 922.55n 0 924.95n 0 925.05n {vdd} 927.45n {vdd} 927.55n 0 929.95n 0 930.05n {vdd} 932.45n {vdd} 932.55n 0 934.95n 0 935.05n {vdd} 937.45n {vdd} 937.55n 0 939.95n 0 940.05n {vdd} 942.45n {vdd} 942.55n 0 944.95n 0 945.05n {vdd} 947.45n {vdd} 947.55n 0 949.95n 0 950.05n {vdd} 952.45n {vdd} 952.55n 0 954.95n 0 955.05n {vdd} 957.45n {vdd} 957.55n 0 959.95n 0 960.05n {vdd} 962.45n {vdd} 962.55n 0 964.95n 0 965.05n {vdd} 967.45n {vdd} 967.55n 0 969.95n 0 970.05n {vdd} 972.45n {vdd} 972.55n 0 974.95n 0 975.05n {vdd} 977.45n {vdd} 977.55n 0 979.95n 0 980.05n {vdd} 982.45n {vdd} 982.55n 0 984.95n 0 985.05n {vdd} 987.45n {vdd} 987.55n 0 989.95n 0 990.05n {vdd} 992.45n {vdd} 992.55n 0 994.95n 0 995.05n {vdd} 997.45n {vdd} 997.55n 0)
XCLK clk_in clk vdd 0 tb_drive
VRE re_in 0 pwl(0 0 60.3n 0 60.4n {vdd} 210.3n {vdd} 210.4n 0 220.3n 0 220.4n {vdd} 395.3n {vdd} 395.4n 0 465.3n 0 465.4n {vdd} 575.3n {vdd} 575.4n 0 585.3n 0 585.4n {vdd} 695.3n {vdd} 695.4n 0 765.3n 0 765.4n {vdd} 875.3n {vdd} 875.4n 0 885.3n 0 885.4n {vdd})
XRE re_in re vdd 0 tb_drive
VWE we_in 0 0
XWE we_in we vdd 0 tb_drive
VTM tm_in 0 pwl(0 0 400.3n 0 400.4n {vdd})
XTM tm_in tm vdd 0 tb_drive
VREFSEL refsel_in 0 pwl(0 0 400.3n 0 400.4n {vdd} 700.3n {vdd} 700.4n 0)
XREFSEL refsel_in refsel vdd 0 tb_drive
VPVAL pval_in 0 pwl(0 0 210.3n 0 210.4n {vdd} 400.3n {vdd} 400.4n 0 575.3n 0 575.4n {vdd} 875.3n {vdd} 875.4n 0)
XPVAL pval_in pval vdd 0 tb_drive
VPRESET preset_in 0 pwl(0 0 55.3n 0 55.4n {vdd} 60.3n {vdd} 60.4n 0 215.3n 0 215.4n {vdd} 220.3n {vdd} 220.4n 0 460.3n 0 460.4n {vdd} 465.3n {vdd} 465.4n 0 580.3n 0 580.4n {vdd} 585.3n {vdd} 585.4n 0 760.3n 0 760.4n {vdd} 765.3n {vdd} 765.4n 0 880.3n 0 880.4n {vdd} 885.3n {vdd} 885.4n 0)
XPRESET preset_in preset vdd 0 tb_drive
VWL wl_in 0 pwl(0 0 390.3n 0 390.4n {vdd} 392.4n {vdd} 392.5n 0)
XWL wl_in wl vdd 0 tb_drive

* one read a cycle, each sweep after a preset and 40 mV from its trip point:
* VSENSE up from 0 and down from 1 with TM low, 0.5 mV steps within 5 mV of it;
* reads at 50 mV either side; a read of 0 through the cell and a read of 1;
* then in 2 mV steps VHI up from 0 and down from 1, VLO down from 1 and up from 0
VLEVEL level 0 pwl(0 0 1n {vdd*9/12-0.04} 57.8n {vdd*9/12-0.04} 62.4n {vdd*9/12-0.04} 62.8n {vdd*9/12-0.04} 67.4n {vdd*9/12-0.04} 67.8n {vdd*9/12-0.028} 72.4n {vdd*9/12-0.028} 72.8n {vdd*9/12-0.02} 77.4n {vdd*9/12-0.02} 77.8n {vdd*9/12-0.014} 82.4n {vdd*9/12-0.014} 82.8n {vdd*9/12-0.01} 87.4n {vdd*9/12-0.01} 87.8n {vdd*9/12-0.007} 92.4n {vdd*9/12-0.007} 92.8n {vdd*9/12-0.005} 97.4n {vdd*9/12-0.005} 97.8n {vdd*9/12-0.0045} 102.4n {vdd*9/12-0.0045} 102.8n {vdd*9/12-0.004} 107.4n {vdd*9/12-0.004} 107.8n {vdd*9/12-0.0035} 112.4n {vdd*9/12-0.0035} 112.8n {vdd*9/12-0.003} 117.4n {vdd*9/12-0.003} 117.8n {vdd*9/12-0.0025} 122.4n {vdd*9/12-0.0025} 122.8n {vdd*9/12-0.002} 127.4n {vdd*9/12-0.002} 127.8n {vdd*9/12-0.0015} 132.4n {vdd*9/12-0.0015} 132.8n {vdd*9/12-0.001} 137.4n {vdd*9/12-0.001} 137.8n {vdd*9/12-0.0005} 142.4n {vdd*9/12-0.0005} 142.8n {vdd*9/12+0} 147.4n {vdd*9/12+0} 147.8n {vdd*9/12+0.0005} 152.4n {vdd*9/12+0.0005} 152.8n {vdd*9/12+0.001} 157.4n {vdd*9/12+0.001} 157.8n {vdd*9/12+0.0015} 162.4n {vdd*9/12+0.0015} 162.8n {vdd*9/12+0.002} 167.4n {vdd*9/12+0.002} 167.8n {vdd*9/12+0.0025} 172.4n {vdd*9/12+0.0025} 172.8n {vdd*9/12+0.003} 177.4n {vdd*9/12+0.003} 177.8n {vdd*9/12+0.0035} 182.4n {vdd*9/12+0.0035} 182.8n {vdd*9/12+0.004} 187.4n {vdd*9/12+0.004} 187.8n {vdd*9/12+0.0045} 192.4n {vdd*9/12+0.0045} 192.8n {vdd*9/12+0.005} 197.4n {vdd*9/12+0.005} 197.8n {vdd*9/12+0.007} 202.4n {vdd*9/12+0.007} 202.8n {vdd*9/12+0.01} 207.4n {vdd*9/12+0.01} 207.8n {vdd*9/12+0.014} 212.4n {vdd*9/12+0.014} 212.8n {vdd*9/12+0.04} 217.4n {vdd*9/12+0.04} 217.8n {vdd*9/12+0.04} 222.4n {vdd*9/12+0.04} 222.8n {vdd*9/12+0.04} 227.4n {vdd*9/12+0.04} 227.8n {vdd*9/12+0.028} 232.4n {vdd*9/12+0.028} 232.8n {vdd*9/12+0.02} 237.4n {vdd*9/12+0.02} 237.8n {vdd*9/12+0.014} 242.4n {vdd*9/12+0.014} 242.8n {vdd*9/12+0.01} 247.4n {vdd*9/12+0.01} 247.8n {vdd*9/12+0.007} 252.4n {vdd*9/12+0.007} 252.8n {vdd*9/12+0.005} 257.4n {vdd*9/12+0.005} 257.8n {vdd*9/12+0.0045} 262.4n {vdd*9/12+0.0045} 262.8n {vdd*9/12+0.004} 267.4n {vdd*9/12+0.004} 267.8n {vdd*9/12+0.0035} 272.4n {vdd*9/12+0.0035} 272.8n {vdd*9/12+0.003} 277.4n {vdd*9/12+0.003} 277.8n {vdd*9/12+0.0025} 282.4n {vdd*9/12+0.0025} 282.8n {vdd*9/12+0.002} 287.4n {vdd*9/12+0.002} 287.8n {vdd*9/12+0.0015} 292.4n {vdd*9/12+0.0015} 292.8n {vdd*9/12+0.001} 297.4n {vdd*9/12+0.001} 297.8n {vdd*9/12+0.0005} 302.4n {vdd*9/12+0.0005} 302.8n {vdd*9/12-0} 307.4n {vdd*9/12-0} 307.8n {vdd*9/12-0.0005} 312.4n {vdd*9/12-0.0005} 312.8n {vdd*9/12-0.001} 317.4n {vdd*9/12-0.001} 317.8n {vdd*9/12-0.0015} 322.4n {vdd*9/12-0.0015} 322.8n {vdd*9/12-0.002} 327.4n {vdd*9/12-0.002} 327.8n {vdd*9/12-0.0025} 332.4n {vdd*9/12-0.0025} 332.8n {vdd*9/12-0.003} 337.4n {vdd*9/12-0.003} 337.8n {vdd*9/12-0.0035} 342.4n {vdd*9/12-0.0035} 342.8n {vdd*9/12-0.004} 347.4n {vdd*9/12-0.004} 347.8n {vdd*9/12-0.0045} 352.4n {vdd*9/12-0.0045} 352.8n {vdd*9/12-0.005} 357.4n {vdd*9/12-0.005} 357.8n {vdd*9/12-0.007} 362.4n {vdd*9/12-0.007} 362.8n {vdd*9/12-0.01} 367.4n {vdd*9/12-0.01} 367.8n {vdd*9/12-0.014} 372.4n {vdd*9/12-0.014} 372.8n {vdd*9/12+0.05} 377.4n {vdd*9/12+0.05} 377.8n {vdd*9/12-0.05} 382.4n {vdd*9/12-0.05} 382.8n {vdd*9/12+0.05} 387.4n {vdd*9/12+0.05} 387.8n {vdd} 392.4n {vdd} 392.8n {vdd} 397.4n {vdd} 397.8n {vdd} 402.4n {vdd} 462.8n {vdd*10/12-0.028} 467.4n {vdd*10/12-0.028} 467.8n {vdd*10/12-0.028} 472.4n {vdd*10/12-0.028} 472.8n {vdd*10/12-0.02} 477.4n {vdd*10/12-0.02} 477.8n {vdd*10/12-0.014} 482.4n {vdd*10/12-0.014} 482.8n {vdd*10/12-0.008} 487.4n {vdd*10/12-0.008} 487.8n {vdd*10/12-0.004} 492.4n {vdd*10/12-0.004} 492.8n {vdd*10/12+0} 497.4n {vdd*10/12+0} 497.8n {vdd*10/12+0.002} 502.4n {vdd*10/12+0.002} 502.8n {vdd*10/12+0.004} 507.4n {vdd*10/12+0.004} 507.8n {vdd*10/12+0.006} 512.4n {vdd*10/12+0.006} 512.8n {vdd*10/12+0.008} 517.4n {vdd*10/12+0.008} 517.8n {vdd*10/12+0.01} 522.4n {vdd*10/12+0.01} 522.8n {vdd*10/12+0.012} 527.4n {vdd*10/12+0.012} 527.8n {vdd*10/12+0.014} 532.4n {vdd*10/12+0.014} 532.8n {vdd*10/12+0.016} 537.4n {vdd*10/12+0.016} 537.8n {vdd*10/12+0.018} 542.4n {vdd*10/12+0.018} 542.8n {vdd*10/12+0.02} 547.4n {vdd*10/12+0.02} 547.8n {vdd*10/12+0.022} 552.4n {vdd*10/12+0.022} 552.8n {vdd*10/12+0.024} 557.4n {vdd*10/12+0.024} 557.8n {vdd*10/12+0.026} 562.4n {vdd*10/12+0.026} 562.8n {vdd*10/12+0.028} 567.4n {vdd*10/12+0.028} 567.8n {vdd*10/12+0.03} 572.4n {vdd*10/12+0.03} 572.8n {vdd*10/12+0.036} 577.4n {vdd*10/12+0.036} 577.8n {vdd*10/12+0.028} 582.4n {vdd*10/12+0.028} 582.8n {vdd*10/12+0.028} 587.4n {vdd*10/12+0.028} 587.8n {vdd*10/12+0.028} 592.4n {vdd*10/12+0.028} 592.8n {vdd*10/12+0.02} 597.4n {vdd*10/12+0.02} 597.8n {vdd*10/12+0.014} 602.4n {vdd*10/12+0.014} 602.8n {vdd*10/12+0.008} 607.4n {vdd*10/12+0.008} 607.8n {vdd*10/12+0.004} 612.4n {vdd*10/12+0.004} 612.8n {vdd*10/12+0} 617.4n {vdd*10/12+0} 617.8n {vdd*10/12-0.002} 622.4n {vdd*10/12-0.002} 622.8n {vdd*10/12-0.004} 627.4n {vdd*10/12-0.004} 627.8n {vdd*10/12-0.006} 632.4n {vdd*10/12-0.006} 632.8n {vdd*10/12-0.008} 637.4n {vdd*10/12-0.008} 637.8n {vdd*10/12-0.01} 642.4n {vdd*10/12-0.01} 642.8n {vdd*10/12-0.012} 647.4n {vdd*10/12-0.012} 647.8n {vdd*10/12-0.014} 652.4n {vdd*10/12-0.014} 652.8n {vdd*10/12-0.016} 657.4n {vdd*10/12-0.016} 657.8n {vdd*10/12-0.018} 662.4n {vdd*10/12-0.018} 662.8n {vdd*10/12-0.02} 667.4n {vdd*10/12-0.02} 667.8n {vdd*10/12-0.022} 672.4n {vdd*10/12-0.022} 672.8n {vdd*10/12-0.024} 677.4n {vdd*10/12-0.024} 677.8n {vdd*10/12-0.026} 682.4n {vdd*10/12-0.026} 682.8n {vdd*10/12-0.028} 687.4n {vdd*10/12-0.028} 687.8n {vdd*10/12-0.03} 692.4n {vdd*10/12-0.03} 692.8n {vdd*10/12-0.036} 697.4n {vdd*10/12-0.036} 697.8n {vdd*10/12-0.036} 702.4n {vdd*10/12-0.036} 762.8n {vdd*8/12+0.028} 767.4n {vdd*8/12+0.028} 767.8n {vdd*8/12+0.028} 772.4n {vdd*8/12+0.028} 772.8n {vdd*8/12+0.02} 777.4n {vdd*8/12+0.02} 777.8n {vdd*8/12+0.014} 782.4n {vdd*8/12+0.014} 782.8n {vdd*8/12+0.008} 787.4n {vdd*8/12+0.008} 787.8n {vdd*8/12+0.004} 792.4n {vdd*8/12+0.004} 792.8n {vdd*8/12+0} 797.4n {vdd*8/12+0} 797.8n {vdd*8/12-0.002} 802.4n {vdd*8/12-0.002} 802.8n {vdd*8/12-0.004} 807.4n {vdd*8/12-0.004} 807.8n {vdd*8/12-0.006} 812.4n {vdd*8/12-0.006} 812.8n {vdd*8/12-0.008} 817.4n {vdd*8/12-0.008} 817.8n {vdd*8/12-0.01} 822.4n {vdd*8/12-0.01} 822.8n {vdd*8/12-0.012} 827.4n {vdd*8/12-0.012} 827.8n {vdd*8/12-0.014} 832.4n {vdd*8/12-0.014} 832.8n {vdd*8/12-0.016} 837.4n {vdd*8/12-0.016} 837.8n {vdd*8/12-0.018} 842.4n {vdd*8/12-0.018} 842.8n {vdd*8/12-0.02} 847.4n {vdd*8/12-0.02} 847.8n {vdd*8/12-0.022} 852.4n {vdd*8/12-0.022} 852.8n {vdd*8/12-0.024} 857.4n {vdd*8/12-0.024} 857.8n {vdd*8/12-0.026} 862.4n {vdd*8/12-0.026} 862.8n {vdd*8/12-0.028} 867.4n {vdd*8/12-0.028} 867.8n {vdd*8/12-0.03} 872.4n {vdd*8/12-0.03} 872.8n {vdd*8/12-0.036} 877.4n {vdd*8/12-0.036} 877.8n {vdd*8/12-0.028} 882.4n {vdd*8/12-0.028} 882.8n {vdd*8/12-0.028} 887.4n {vdd*8/12-0.028} 887.8n {vdd*8/12-0.028} 892.4n {vdd*8/12-0.028} 892.8n {vdd*8/12-0.02} 897.4n {vdd*8/12-0.02} 897.8n {vdd*8/12-0.014} 902.4n {vdd*8/12-0.014} 902.8n {vdd*8/12-0.008} 907.4n {vdd*8/12-0.008} 907.8n {vdd*8/12-0.004} 912.4n {vdd*8/12-0.004} 912.8n {vdd*8/12+0} 917.4n {vdd*8/12+0} 917.8n {vdd*8/12+0.002} 922.4n {vdd*8/12+0.002} 922.8n {vdd*8/12+0.004} 927.4n {vdd*8/12+0.004} 927.8n {vdd*8/12+0.006} 932.4n {vdd*8/12+0.006} 932.8n {vdd*8/12+0.008} 937.4n {vdd*8/12+0.008} 937.8n {vdd*8/12+0.01} 942.4n {vdd*8/12+0.01} 942.8n {vdd*8/12+0.012} 947.4n {vdd*8/12+0.012} 947.8n {vdd*8/12+0.014} 952.4n {vdd*8/12+0.014} 952.8n {vdd*8/12+0.016} 957.4n {vdd*8/12+0.016} 957.8n {vdd*8/12+0.018} 962.4n {vdd*8/12+0.018} 962.8n {vdd*8/12+0.02} 967.4n {vdd*8/12+0.02} 967.8n {vdd*8/12+0.022} 972.4n {vdd*8/12+0.022} 972.8n {vdd*8/12+0.024} 977.4n {vdd*8/12+0.024} 977.8n {vdd*8/12+0.026} 982.4n {vdd*8/12+0.026} 982.8n {vdd*8/12+0.028} 987.4n {vdd*8/12+0.028} 987.8n {vdd*8/12+0.03} 992.4n {vdd*8/12+0.03} 992.8n {vdd*8/12+0.036} 997.4n {vdd*8/12+0.036})

XCTL clk re we rph wph pchb strobe latch widle vdd 0 esswin_control
XLAD tm refsel ref refs vdd 0 esswin_ladder
XSW level rbl clk vdd 0 tb_level_switch
XBL rbl wl vdd 0 tb_bitline
XCMP rbl ref refs pchb strobe tm preset pval q vdd 0 esswin_comparator

* the rest of the macro on the control's outputs and on REF, as in the sense bench
CPCHB pchb 0 70f
CSTROBE strobe 0 110f
CLATCH latch 0 90f
CRPH rph 0 30f
CWPH wph 0 30f
CWIDLE widle 0 30f
CREF ref 0 20f
CQ q 0 15f

.tran 100p 1001n
.control
save v(vdd) v(clk) v(strobe) v(rbl) v(ref) v(q) v(tm) v(refsel) v(pval) v(preset) v(xcmp.ref_sample) v(xcmp.x1) v(xcmp.x2)
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata hysteresis.txt v(vdd) v(clk) v(strobe) v(rbl) v(ref) v(q) v(tm) v(refsel) v(pval) v(preset) v(xcmp.ref_sample) v(xcmp.x1) v(xcmp.x2)
.endc
.end
