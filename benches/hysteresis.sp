esswin hysteresis bench: trip points from both presets in sense mode and at each window reference
.include $ROOT/benches/tb_cells.sp

VDD vdd 0 pwl(0 0 1n {vdd})

* the column's read bitline: 16 read ports, the precharge and keeper held off, the
* keeper's sense inverter and wire, 21.0 fF in all with the level switch, as the
* drawn column puts outside the comparator at tt, so the kick is common mode as
* in the column. port 0 is a cell holding 0, whose wordline the bench raises for
* a read of 0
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
cwire rbl vss 10.6f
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

* the clock runs from 260 ns, once REF has settled from the ramp, and stops for
* 60 ns after each reference change, the sequencer's wait; inputs change 0.3 ns
* after a rising edge, and PVAL is steady a cycle either side of every preset
VCLK clk_in 0 pwl(0 0 259.95n 0 260.05n {vdd} 262.45n {vdd} 262.55n 0 264.95n 0 265.05n {vdd} 267.45n {vdd} 267.55n 0 269.95n 0 270.05n {vdd} 272.45n {vdd} 272.55n 0 274.95n 0 275.05n {vdd} 277.45n {vdd} 277.55n 0 279.95n 0 280.05n {vdd} 282.45n {vdd} 282.55n 0 284.95n 0 285.05n {vdd} 287.45n {vdd} 287.55n 0 289.95n 0 290.05n {vdd} 292.45n {vdd} 292.55n 0 294.95n 0 295.05n {vdd} 297.45n {vdd} 297.55n 0 299.95n 0 300.05n {vdd} 302.45n {vdd} 302.55n 0 304.95n 0 305.05n {vdd} 307.45n {vdd} 307.55n 0 309.95n 0 310.05n {vdd} 312.45n {vdd} 312.55n 0 314.95n 0 315.05n {vdd} 317.45n {vdd} 317.55n 0 319.95n 0 320.05n {vdd} 322.45n {vdd} 322.55n 0 324.95n 0 325.05n {vdd} 327.45n {vdd} 327.55n 0 329.95n 0 330.05n {vdd} 332.45n {vdd} 332.55n 0 334.95n 0 335.05n {vdd} 337.45n {vdd} 337.55n 0 339.95n 0 340.05n {vdd} 342.45n {vdd} 342.55n 0 344.95n 0 345.05n {vdd} 347.45n {vdd} 347.55n 0 349.95n 0 350.05n {vdd} 352.45n {vdd} 352.55n 0 354.95n 0 355.05n {vdd} 357.45n {vdd} 357.55n 0 359.95n 0 360.05n {vdd} 362.45n {vdd} 362.55n 0 364.95n 0 365.05n {vdd} 367.45n {vdd} 367.55n 0 369.95n 0 370.05n {vdd} 372.45n {vdd} 372.55n 0 374.95n 0 375.05n {vdd} 377.45n {vdd} 377.55n 0 379.95n 0 380.05n {vdd} 382.45n {vdd} 382.55n 0 384.95n 0 385.05n {vdd} 387.45n {vdd} 387.55n 0 389.95n 0 390.05n {vdd} 392.45n {vdd} 392.55n 0 394.95n 0 395.05n {vdd} 397.45n {vdd} 397.55n 0 399.95n 0 400.05n {vdd} 402.45n {vdd} 402.55n 0 404.95n 0 405.05n {vdd} 407.45n {vdd} 407.55n 0 409.95n 0 410.05n {vdd} 412.45n {vdd} 412.55n 0 414.95n 0 415.05n {vdd} 417.45n {vdd} 417.55n 0 419.95n 0 420.05n {vdd} 422.45n {vdd} 422.55n 0 424.95n 0 425.05n {vdd} 427.45n {vdd} 427.55n 0 429.95n 0 430.05n {vdd} 432.45n {vdd} 432.55n 0 434.95n 0 435.05n {vdd} 437.45n {vdd} 437.55n 0 439.95n 0 440.05n {vdd} 442.45n {vdd} 442.55n 0 444.95n 0 445.05n {vdd} 447.45n {vdd} 447.55n 0 449.95n 0 450.05n {vdd} 452.45n {vdd} 452.55n 0 454.95n 0 455.05n {vdd} 457.45n {vdd} 457.55n 0 459.95n 0 460.05n {vdd} 462.45n {vdd} 462.55n 0 464.95n 0 465.05n {vdd} 467.45n {vdd} 467.55n 0 469.95n 0 470.05n {vdd} 472.45n {vdd} 472.55n 0 474.95n 0 475.05n {vdd} 477.45n {vdd} 477.55n 0 479.95n 0 480.05n {vdd} 482.45n {vdd} 482.55n 0 484.95n 0 485.05n {vdd} 487.45n {vdd} 487.55n 0 489.95n 0 490.05n {vdd} 492.45n {vdd} 492.55n 0 494.95n 0 495.05n {vdd} 497.45n {vdd} 497.55n 0 499.95n 0 500.05n {vdd} 502.45n {vdd} 502.55n 0 504.95n 0 505.05n {vdd} 507.45n {vdd} 507.55n 0 509.95n 0 510.05n {vdd} 512.45n {vdd} 512.55n 0 514.95n 0 515.05n {vdd} 517.45n {vdd} 517.55n 0 519.95n 0 520.05n {vdd} 522.45n {vdd} 522.55n 0 524.95n 0 525.05n {vdd} 527.45n {vdd} 527.55n 0 529.95n 0 530.05n {vdd} 532.45n {vdd} 532.55n 0 534.95n 0 535.05n {vdd} 537.45n {vdd} 537.55n 0 539.95n 0 540.05n {vdd} 542.45n {vdd} 542.55n 0 544.95n 0 545.05n {vdd} 547.45n {vdd} 547.55n 0 549.95n 0 550.05n {vdd} 552.45n {vdd} 552.55n 0 554.95n 0 555.05n {vdd} 557.45n {vdd} 557.55n 0 559.95n 0 560.05n {vdd} 562.45n {vdd} 562.55n 0 564.95n 0 565.05n {vdd} 567.45n {vdd} 567.55n 0 569.95n 0 570.05n {vdd} 572.45n {vdd} 572.55n 0 574.95n 0 575.05n {vdd} 577.45n {vdd} 577.55n 0 579.95n 0 580.05n {vdd} 582.45n {vdd} 582.55n 0 584.95n 0 585.05n {vdd} 587.45n {vdd} 587.55n 0 589.95n 0 590.05n {vdd} 592.45n {vdd} 592.55n 0 594.95n 0 595.05n {vdd} 597.45n {vdd} 597.55n 0 599.95n 0 600.05n {vdd} 602.45n {vdd} 602.55n 0 664.95n 0 665.05n {vdd} 667.45n {vdd} 667.55n 0 669.95n 0 670.05n {vdd} 672.45n {vdd} 672.55n 0 674.95n 0 675.05n {vdd} 677.45n {vdd} 677.55n 0 679.95n 0 680.05n {vdd} 682.45n {vdd} 682.55n 0 684.95n 0 685.05n {vdd} 687.45n {vdd} 687.55n 0 689.95n 0 690.05n {vdd} 692.45n {vdd} 692.55n 0 694.95n 0 695.05n {vdd} 697.45n {vdd} 697.55n 0 699.95n 0 700.05n {vdd} 702.45n {vdd} 702.55n 0 704.95n 0 705.05n {vdd} 707.45n {vdd} 707.55n 0 709.95n 0 710.05n {vdd} 712.45n {vdd} 712.55n 0 714.95n 0 715.05n {vdd} 717.45n {vdd} 717.55n 0 719.95n 0 720.05n {vdd} 722.45n {vdd} 722.55n 0 724.95n 0 725.05n {vdd} 727.45n {vdd} 727.55n 0 729.95n 0 730.05n {vdd} 732.45n {vdd} 732.55n 0 734.95n 0 735.05n {vdd} 737.45n {vdd} 737.55n 0 739.95n 0 740.05n {vdd} 742.45n {vdd} 742.55n 0 744.95n 0 745.05n {vdd} 747.45n {vdd} 747.55n 0 749.95n 0 750.05n {vdd} 752.45n {vdd} 752.55n 0 754.95n 0 755.05n {vdd} 757.45n {vdd} 757.55n 0 759.95n 0 760.05n {vdd} 762.45n {vdd} 762.55n 0 764.95n 0 765.05n {vdd} 767.45n {vdd} 767.55n 0 769.95n 0 770.05n {vdd} 772.45n {vdd} 772.55n 0 774.95n 0 775.05n {vdd} 777.45n {vdd} 777.55n 0 779.95n 0 780.05n {vdd} 782.45n {vdd} 782.55n 0 784.95n 0 785.05n {vdd} 787.45n {vdd} 787.55n 0 789.95n 0 790.05n {vdd} 792.45n {vdd} 792.55n 0 794.95n 0 795.05n {vdd} 797.45n {vdd} 797.55n 0 799.95n 0 800.05n {vdd} 802.45n {vdd} 802.55n 0 804.95n 0 805.05n {vdd} 807.45n {vdd} 807.55n 0 809.95n 0 810.05n {vdd} 812.45n {vdd} 812.55n 0 814.95n 0 815.05n {vdd} 817.45n {vdd} 817.55n 0 819.95n 0 820.05n {vdd} 822.45n {vdd} 822.55n 0 824.95n 0 825.05n {vdd} 827.45n {vdd} 827.55n 0 829.95n 0 830.05n {vdd} 832.45n {vdd} 832.55n 0 834.95n 0 835.05n {vdd} 837.45n {vdd} 837.55n 0 839.95n 0 840.05n {vdd} 842.45n {vdd} 842.55n 0 844.95n 0 845.05n {vdd} 847.45n {vdd} 847.55n 0 849.95n 0 850.05n {vdd} 852.45n {vdd} 852.55n 0 854.95n 0 855.05n {vdd} 857.45n {vdd} 857.55n 0 859.95n 0 860.05n {vdd} 862.45n {vdd} 862.55n 0 864.95n 0 865.05n {vdd} 867.45n {vdd} 867.55n 0 869.95n 0 870.05n {vdd} 872.45n {vdd} 872.55n 0 874.95n 0 875.05n {vdd} 877.45n {vdd} 877.55n 0 879.95n 0 880.05n {vdd} 882.45n {vdd} 882.55n 0 884.95n 0 885.05n {vdd} 887.45n {vdd} 887.55n 0 889.95n 0 890.05n {vdd} 892.45n {vdd} 892.55n 0 894.95n 0 895.05n {vdd} 897.45n {vdd} 897.55n 0 899.95n 0 900.05n {vdd} 902.45n {vdd} 902.55n 0 964.95n 0 965.05n {vdd} 967.45n {vdd} 967.55n 0 969.95n 0 970.05n {vdd} 972.45n {vdd} 972.55n 0 974.95n 0 975.05n {vdd} 977.45n {vdd} 977.55n 0 979.95n 0 980.05n {vdd} 982.45n {vdd} 982.55n 0 984.95n 0 985.05n {vdd} 987.45n {vdd} 987.55n 0 989.95n 0 990.05n {vdd} 992.45n {vdd} 992.55n 0 994.95n 0 995.05n {vdd} 997.45n {vdd} 997.55n 0 999.95n 0 1000.05n {vdd} 1002.45n {vdd} 1002.55n 0 1004.95n 0 1005.05n {vdd} 1007.45n {vdd} 1007.55n 0 1009.95n 0 1010.05n {vdd} 1012.45n {vdd} 1012.55n 0 1014.95n 0 1015.05n {vdd} 1017.45n {vdd} 1017.55n 0 1019.95n 0 1020.05n {vdd} 1022.45n {vdd} 1022.55n 0 1024.95n 0 1025.05n {vdd} 1027.45n {vdd} 1027.55n 0 1029.95n 0 1030.05n {vdd} 1032.45n {vdd} 1032.55n 0 1034.95n 0 1035.05n {vdd} 1037.45n {vdd} 1037.55n 0 1039.95n 0 1040.05n {vdd} 1042.45n {vdd} 1042.55n 0 1044.95n 0 1045.05n {vdd} 1047.45n {vdd} 1047.55n 0 1049.95n 0 1050.05n {vdd} 1052.45n {vdd} 1052.55n 0 1054.95n 0 1055.05n {vdd} 1057.45n {vdd} 1057.55n 0 1059.95n 0 1060.05n {vdd} 1062.45n {vdd} 1062.55n 0 1064.95n 0 1065.05n {vdd} 1067.45n {vdd} 1067.55n 0 1069.95n 0 1070.05n {vdd} 1072.45n {vdd} 1072.55n 0 1074.95n 0 1075.05n {vdd} 1077.45n {vdd} 1077.55n 0 1079.95n 0 1080.05n {vdd} 1082.45n {vdd} 1082.55n 0 1084.95n 0 1085.05n {vdd} 1087.45n {vdd} 1087.55n 0 1089.95n 0 1090.05n {vdd} 1092.45n {vdd} 1092.55n 0 1094.95n 0 1095.05n {vdd} 1097.45n {vdd} 1097.55n 0 1099.95n 0 1100.05n {vdd} 1102.45n {vdd} 1102.55n 0 1104.95n 0 1105.05n {vdd} 1107.45n {vdd} 1107.55n 0 1109.95n 0 1110.05n {vdd} 1112.45n {vdd} 1112.55n 0 1114.95n 0 1115.05n {vdd} 1117.45n {vdd} 1117.55n 0 1119.95n 0 1120.05n {vdd} 1122.45n {vdd} 1122.55n 0 1124.95n 0 1125.05n {vdd} 1127.45n {vdd} 1127.55n 0 1129.95n 0 1130.05n {vdd} 1132.45n {vdd} 1132.55n 0 1134.95n 0 1135.05n {vdd} 1137.45n {vdd} 1137.55n 0 1139.95n 0 1140.05n {vdd} 1142.45n {vdd} 1142.55n 0 1144.95n 0 1145.05n {vdd} 1147.45n {vdd} 1147.55n 0 1149.95n 0 1150.05n {vdd} 1152.45n {vdd} 1152.55n 0 1154.95n 0 1155.05n {vdd} 1157.45n {vdd} 1157.55n 0 1159.95n 0 1160.05n {vdd} 1162.45n {vdd} 1162.55n 0 1164.95n 0 1165.05n {vdd} 1167.45n {vdd} 1167.55n 0 1169.95n 0 1170.05n {vdd} 1172.45n {vdd} 1172.55n 0 1174.95n 0 1175.05n {vdd} 1177.45n {vdd} 1177.55n 0 1179.95n 0 1180.05n {vdd} 1182.45n {vdd} 1182.55n 0 1184.95n 0 1185.05n {vdd} 1187.45n {vdd} 1187.55n 0 1189.95n 0 1190.05n {vdd} 1192.45n {vdd} 1192.55n 0 1194.95n 0 1195.05n {vdd} 1197.45n {vdd} 1197.55n 0)
XCLK clk_in clk vdd 0 tb_drive
VRE re_in 0 pwl(0 0 260.3n 0 260.4n {vdd} 410.3n {vdd} 410.4n 0 420.3n 0 420.4n {vdd} 595.3n {vdd} 595.4n 0 665.3n 0 665.4n {vdd} 775.3n {vdd} 775.4n 0 785.3n 0 785.4n {vdd} 895.3n {vdd} 895.4n 0 965.3n 0 965.4n {vdd} 1075.3n {vdd} 1075.4n 0 1085.3n 0 1085.4n {vdd})
XRE re_in re vdd 0 tb_drive
VWE we_in 0 0
XWE we_in we vdd 0 tb_drive
VTM tm_in 0 pwl(0 0 600.3n 0 600.4n {vdd})
XTM tm_in tm vdd 0 tb_drive
VREFSEL refsel_in 0 pwl(0 0 600.3n 0 600.4n {vdd} 900.3n {vdd} 900.4n 0)
XREFSEL refsel_in refsel vdd 0 tb_drive
VPVAL pval_in 0 pwl(0 0 410.3n 0 410.4n {vdd} 600.3n {vdd} 600.4n 0 775.3n 0 775.4n {vdd} 1075.3n {vdd} 1075.4n 0)
XPVAL pval_in pval vdd 0 tb_drive
VPRESET preset_in 0 pwl(0 0 255.3n 0 255.4n {vdd} 260.3n {vdd} 260.4n 0 415.3n 0 415.4n {vdd} 420.3n {vdd} 420.4n 0 660.3n 0 660.4n {vdd} 665.3n {vdd} 665.4n 0 780.3n 0 780.4n {vdd} 785.3n {vdd} 785.4n 0 960.3n 0 960.4n {vdd} 965.3n {vdd} 965.4n 0 1080.3n 0 1080.4n {vdd} 1085.3n {vdd} 1085.4n 0)
XPRESET preset_in preset vdd 0 tb_drive
VWL wl_in 0 pwl(0 0 590.3n 0 590.4n {vdd} 592.4n {vdd} 592.5n 0)
XWL wl_in wl vdd 0 tb_drive

* one read a cycle, each sweep after a preset and 40 mV from its trip point:
* VSENSE up from 0 and down from 1 with TM low, 0.5 mV steps within 5 mV of it;
* reads at 50 mV either side; a read of 0 through the cell and a read of 1;
* then in 2 mV steps VHI up from 0 and down from 1, VLO down from 1 and up from 0
VLEVEL level 0 pwl(0 0 1n {vdd*9/12-0.04} 257.8n {vdd*9/12-0.04} 262.4n {vdd*9/12-0.04} 262.8n {vdd*9/12-0.04} 267.4n {vdd*9/12-0.04} 267.8n {vdd*9/12-0.028} 272.4n {vdd*9/12-0.028} 272.8n {vdd*9/12-0.02} 277.4n {vdd*9/12-0.02} 277.8n {vdd*9/12-0.014} 282.4n {vdd*9/12-0.014} 282.8n {vdd*9/12-0.01} 287.4n {vdd*9/12-0.01} 287.8n {vdd*9/12-0.007} 292.4n {vdd*9/12-0.007} 292.8n {vdd*9/12-0.005} 297.4n {vdd*9/12-0.005} 297.8n {vdd*9/12-0.0045} 302.4n {vdd*9/12-0.0045} 302.8n {vdd*9/12-0.004} 307.4n {vdd*9/12-0.004} 307.8n {vdd*9/12-0.0035} 312.4n {vdd*9/12-0.0035} 312.8n {vdd*9/12-0.003} 317.4n {vdd*9/12-0.003} 317.8n {vdd*9/12-0.0025} 322.4n {vdd*9/12-0.0025} 322.8n {vdd*9/12-0.002} 327.4n {vdd*9/12-0.002} 327.8n {vdd*9/12-0.0015} 332.4n {vdd*9/12-0.0015} 332.8n {vdd*9/12-0.001} 337.4n {vdd*9/12-0.001} 337.8n {vdd*9/12-0.0005} 342.4n {vdd*9/12-0.0005} 342.8n {vdd*9/12+0} 347.4n {vdd*9/12+0} 347.8n {vdd*9/12+0.0005} 352.4n {vdd*9/12+0.0005} 352.8n {vdd*9/12+0.001} 357.4n {vdd*9/12+0.001} 357.8n {vdd*9/12+0.0015} 362.4n {vdd*9/12+0.0015} 362.8n {vdd*9/12+0.002} 367.4n {vdd*9/12+0.002} 367.8n {vdd*9/12+0.0025} 372.4n {vdd*9/12+0.0025} 372.8n {vdd*9/12+0.003} 377.4n {vdd*9/12+0.003} 377.8n {vdd*9/12+0.0035} 382.4n {vdd*9/12+0.0035} 382.8n {vdd*9/12+0.004} 387.4n {vdd*9/12+0.004} 387.8n {vdd*9/12+0.0045} 392.4n {vdd*9/12+0.0045} 392.8n {vdd*9/12+0.005} 397.4n {vdd*9/12+0.005} 397.8n {vdd*9/12+0.007} 402.4n {vdd*9/12+0.007} 402.8n {vdd*9/12+0.01} 407.4n {vdd*9/12+0.01} 407.8n {vdd*9/12+0.014} 412.4n {vdd*9/12+0.014} 412.8n {vdd*9/12+0.04} 417.4n {vdd*9/12+0.04} 417.8n {vdd*9/12+0.04} 422.4n {vdd*9/12+0.04} 422.8n {vdd*9/12+0.04} 427.4n {vdd*9/12+0.04} 427.8n {vdd*9/12+0.028} 432.4n {vdd*9/12+0.028} 432.8n {vdd*9/12+0.02} 437.4n {vdd*9/12+0.02} 437.8n {vdd*9/12+0.014} 442.4n {vdd*9/12+0.014} 442.8n {vdd*9/12+0.01} 447.4n {vdd*9/12+0.01} 447.8n {vdd*9/12+0.007} 452.4n {vdd*9/12+0.007} 452.8n {vdd*9/12+0.005} 457.4n {vdd*9/12+0.005} 457.8n {vdd*9/12+0.0045} 462.4n {vdd*9/12+0.0045} 462.8n {vdd*9/12+0.004} 467.4n {vdd*9/12+0.004} 467.8n {vdd*9/12+0.0035} 472.4n {vdd*9/12+0.0035} 472.8n {vdd*9/12+0.003} 477.4n {vdd*9/12+0.003} 477.8n {vdd*9/12+0.0025} 482.4n {vdd*9/12+0.0025} 482.8n {vdd*9/12+0.002} 487.4n {vdd*9/12+0.002} 487.8n {vdd*9/12+0.0015} 492.4n {vdd*9/12+0.0015} 492.8n {vdd*9/12+0.001} 497.4n {vdd*9/12+0.001} 497.8n {vdd*9/12+0.0005} 502.4n {vdd*9/12+0.0005} 502.8n {vdd*9/12-0} 507.4n {vdd*9/12-0} 507.8n {vdd*9/12-0.0005} 512.4n {vdd*9/12-0.0005} 512.8n {vdd*9/12-0.001} 517.4n {vdd*9/12-0.001} 517.8n {vdd*9/12-0.0015} 522.4n {vdd*9/12-0.0015} 522.8n {vdd*9/12-0.002} 527.4n {vdd*9/12-0.002} 527.8n {vdd*9/12-0.0025} 532.4n {vdd*9/12-0.0025} 532.8n {vdd*9/12-0.003} 537.4n {vdd*9/12-0.003} 537.8n {vdd*9/12-0.0035} 542.4n {vdd*9/12-0.0035} 542.8n {vdd*9/12-0.004} 547.4n {vdd*9/12-0.004} 547.8n {vdd*9/12-0.0045} 552.4n {vdd*9/12-0.0045} 552.8n {vdd*9/12-0.005} 557.4n {vdd*9/12-0.005} 557.8n {vdd*9/12-0.007} 562.4n {vdd*9/12-0.007} 562.8n {vdd*9/12-0.01} 567.4n {vdd*9/12-0.01} 567.8n {vdd*9/12-0.014} 572.4n {vdd*9/12-0.014} 572.8n {vdd*9/12+0.05} 577.4n {vdd*9/12+0.05} 577.8n {vdd*9/12-0.05} 582.4n {vdd*9/12-0.05} 582.8n {vdd*9/12+0.05} 587.4n {vdd*9/12+0.05} 587.8n {vdd} 592.4n {vdd} 592.8n {vdd} 597.4n {vdd} 597.8n {vdd} 602.4n {vdd} 662.8n {vdd*10/12-0.028} 667.4n {vdd*10/12-0.028} 667.8n {vdd*10/12-0.028} 672.4n {vdd*10/12-0.028} 672.8n {vdd*10/12-0.02} 677.4n {vdd*10/12-0.02} 677.8n {vdd*10/12-0.014} 682.4n {vdd*10/12-0.014} 682.8n {vdd*10/12-0.008} 687.4n {vdd*10/12-0.008} 687.8n {vdd*10/12-0.004} 692.4n {vdd*10/12-0.004} 692.8n {vdd*10/12+0} 697.4n {vdd*10/12+0} 697.8n {vdd*10/12+0.002} 702.4n {vdd*10/12+0.002} 702.8n {vdd*10/12+0.004} 707.4n {vdd*10/12+0.004} 707.8n {vdd*10/12+0.006} 712.4n {vdd*10/12+0.006} 712.8n {vdd*10/12+0.008} 717.4n {vdd*10/12+0.008} 717.8n {vdd*10/12+0.01} 722.4n {vdd*10/12+0.01} 722.8n {vdd*10/12+0.012} 727.4n {vdd*10/12+0.012} 727.8n {vdd*10/12+0.014} 732.4n {vdd*10/12+0.014} 732.8n {vdd*10/12+0.016} 737.4n {vdd*10/12+0.016} 737.8n {vdd*10/12+0.018} 742.4n {vdd*10/12+0.018} 742.8n {vdd*10/12+0.02} 747.4n {vdd*10/12+0.02} 747.8n {vdd*10/12+0.022} 752.4n {vdd*10/12+0.022} 752.8n {vdd*10/12+0.024} 757.4n {vdd*10/12+0.024} 757.8n {vdd*10/12+0.026} 762.4n {vdd*10/12+0.026} 762.8n {vdd*10/12+0.028} 767.4n {vdd*10/12+0.028} 767.8n {vdd*10/12+0.03} 772.4n {vdd*10/12+0.03} 772.8n {vdd*10/12+0.036} 777.4n {vdd*10/12+0.036} 777.8n {vdd*10/12+0.028} 782.4n {vdd*10/12+0.028} 782.8n {vdd*10/12+0.028} 787.4n {vdd*10/12+0.028} 787.8n {vdd*10/12+0.028} 792.4n {vdd*10/12+0.028} 792.8n {vdd*10/12+0.02} 797.4n {vdd*10/12+0.02} 797.8n {vdd*10/12+0.014} 802.4n {vdd*10/12+0.014} 802.8n {vdd*10/12+0.008} 807.4n {vdd*10/12+0.008} 807.8n {vdd*10/12+0.004} 812.4n {vdd*10/12+0.004} 812.8n {vdd*10/12+0} 817.4n {vdd*10/12+0} 817.8n {vdd*10/12-0.002} 822.4n {vdd*10/12-0.002} 822.8n {vdd*10/12-0.004} 827.4n {vdd*10/12-0.004} 827.8n {vdd*10/12-0.006} 832.4n {vdd*10/12-0.006} 832.8n {vdd*10/12-0.008} 837.4n {vdd*10/12-0.008} 837.8n {vdd*10/12-0.01} 842.4n {vdd*10/12-0.01} 842.8n {vdd*10/12-0.012} 847.4n {vdd*10/12-0.012} 847.8n {vdd*10/12-0.014} 852.4n {vdd*10/12-0.014} 852.8n {vdd*10/12-0.016} 857.4n {vdd*10/12-0.016} 857.8n {vdd*10/12-0.018} 862.4n {vdd*10/12-0.018} 862.8n {vdd*10/12-0.02} 867.4n {vdd*10/12-0.02} 867.8n {vdd*10/12-0.022} 872.4n {vdd*10/12-0.022} 872.8n {vdd*10/12-0.024} 877.4n {vdd*10/12-0.024} 877.8n {vdd*10/12-0.026} 882.4n {vdd*10/12-0.026} 882.8n {vdd*10/12-0.028} 887.4n {vdd*10/12-0.028} 887.8n {vdd*10/12-0.03} 892.4n {vdd*10/12-0.03} 892.8n {vdd*10/12-0.036} 897.4n {vdd*10/12-0.036} 897.8n {vdd*10/12-0.036} 902.4n {vdd*10/12-0.036} 962.8n {vdd*8/12+0.028} 967.4n {vdd*8/12+0.028} 967.8n {vdd*8/12+0.028} 972.4n {vdd*8/12+0.028} 972.8n {vdd*8/12+0.02} 977.4n {vdd*8/12+0.02} 977.8n {vdd*8/12+0.014} 982.4n {vdd*8/12+0.014} 982.8n {vdd*8/12+0.008} 987.4n {vdd*8/12+0.008} 987.8n {vdd*8/12+0.004} 992.4n {vdd*8/12+0.004} 992.8n {vdd*8/12+0} 997.4n {vdd*8/12+0} 997.8n {vdd*8/12-0.002} 1002.4n {vdd*8/12-0.002} 1002.8n {vdd*8/12-0.004} 1007.4n {vdd*8/12-0.004} 1007.8n {vdd*8/12-0.006} 1012.4n {vdd*8/12-0.006} 1012.8n {vdd*8/12-0.008} 1017.4n {vdd*8/12-0.008} 1017.8n {vdd*8/12-0.01} 1022.4n {vdd*8/12-0.01} 1022.8n {vdd*8/12-0.012} 1027.4n {vdd*8/12-0.012} 1027.8n {vdd*8/12-0.014} 1032.4n {vdd*8/12-0.014} 1032.8n {vdd*8/12-0.016} 1037.4n {vdd*8/12-0.016} 1037.8n {vdd*8/12-0.018} 1042.4n {vdd*8/12-0.018} 1042.8n {vdd*8/12-0.02} 1047.4n {vdd*8/12-0.02} 1047.8n {vdd*8/12-0.022} 1052.4n {vdd*8/12-0.022} 1052.8n {vdd*8/12-0.024} 1057.4n {vdd*8/12-0.024} 1057.8n {vdd*8/12-0.026} 1062.4n {vdd*8/12-0.026} 1062.8n {vdd*8/12-0.028} 1067.4n {vdd*8/12-0.028} 1067.8n {vdd*8/12-0.03} 1072.4n {vdd*8/12-0.03} 1072.8n {vdd*8/12-0.036} 1077.4n {vdd*8/12-0.036} 1077.8n {vdd*8/12-0.028} 1082.4n {vdd*8/12-0.028} 1082.8n {vdd*8/12-0.028} 1087.4n {vdd*8/12-0.028} 1087.8n {vdd*8/12-0.028} 1092.4n {vdd*8/12-0.028} 1092.8n {vdd*8/12-0.02} 1097.4n {vdd*8/12-0.02} 1097.8n {vdd*8/12-0.014} 1102.4n {vdd*8/12-0.014} 1102.8n {vdd*8/12-0.008} 1107.4n {vdd*8/12-0.008} 1107.8n {vdd*8/12-0.004} 1112.4n {vdd*8/12-0.004} 1112.8n {vdd*8/12+0} 1117.4n {vdd*8/12+0} 1117.8n {vdd*8/12+0.002} 1122.4n {vdd*8/12+0.002} 1122.8n {vdd*8/12+0.004} 1127.4n {vdd*8/12+0.004} 1127.8n {vdd*8/12+0.006} 1132.4n {vdd*8/12+0.006} 1132.8n {vdd*8/12+0.008} 1137.4n {vdd*8/12+0.008} 1137.8n {vdd*8/12+0.01} 1142.4n {vdd*8/12+0.01} 1142.8n {vdd*8/12+0.012} 1147.4n {vdd*8/12+0.012} 1147.8n {vdd*8/12+0.014} 1152.4n {vdd*8/12+0.014} 1152.8n {vdd*8/12+0.016} 1157.4n {vdd*8/12+0.016} 1157.8n {vdd*8/12+0.018} 1162.4n {vdd*8/12+0.018} 1162.8n {vdd*8/12+0.02} 1167.4n {vdd*8/12+0.02} 1167.8n {vdd*8/12+0.022} 1172.4n {vdd*8/12+0.022} 1172.8n {vdd*8/12+0.024} 1177.4n {vdd*8/12+0.024} 1177.8n {vdd*8/12+0.026} 1182.4n {vdd*8/12+0.026} 1182.8n {vdd*8/12+0.028} 1187.4n {vdd*8/12+0.028} 1187.8n {vdd*8/12+0.03} 1192.4n {vdd*8/12+0.03} 1192.8n {vdd*8/12+0.036} 1197.4n {vdd*8/12+0.036})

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

.tran 100p 1201n
.control
save v(vdd) v(clk) v(strobe) v(rbl) v(ref) v(q) v(tm) v(refsel) v(pval) v(preset) v(xcmp.ref_sample) v(xcmp.x1) v(xcmp.x2)
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata hysteresis.txt v(vdd) v(clk) v(strobe) v(rbl) v(ref) v(q) v(tm) v(refsel) v(pval) v(preset) v(xcmp.ref_sample) v(xcmp.x1) v(xcmp.x2)
.endc
.end
