* LSDIO_X1, extracted by Magic
.subckt LSDIO_X1 A Y VDD VDDH VSS
X0 nh__a_381_812t0 A__label0xt2 VSS__label3xt7 VSS__label3xt6 sg13_hv_nmos ad=0.9882p pd=5.69u as=0.9882p ps=5.69u w=2.44u l=0.45u pre_layout=0
X1 yp nh__a_381_812t4 VDDH__label5xt2 VDDH__label5xt0 sg13_hv_pmos ad=89.25f pd=0.86u as=0.51248p ps=2.95u w=0.35u l=0.45u pre_layout=0
X2 an__a_291_138t1 A__label0xt1 VSS__label3xt5 VSS__label3xt4 sg13_lv_nmos ad=0.1695p pd=1.73u as=0.1695p ps=1.73u w=0.3u l=0.13u pre_layout=0
X3 an__a_291_138t0 A__label0xt1 VDD__label2xt1 VDD__label2xt0 sg13_lv_pmos ad=0.678p pd=3.53u as=0.678p ps=3.53u w=1.2u l=0.13u pre_layout=0
X4 Y__label1xt1 nh__a_381_812t3 yp VDDH__label5xt0 sg13_hv_pmos ad=0.14175p pd=1.51u as=89.25f ps=0.86u w=0.35u l=0.45u pre_layout=0
X5 xl__a_786_1210t0 an__a_291_138t2 nl__a_381_212t0 VDDH__label5xt0 sg13_hv_pmos ad=0.18225p pd=1.71u as=0.18225p ps=1.71u w=0.45u l=0.45u pre_layout=0
X6 xh A__label0xt0 nh__a_381_812t1 VDDH__label5xt0 sg13_hv_pmos ad=0.11475p pd=0.96u as=0.18225p ps=1.71u w=0.45u l=0.45u pre_layout=0
X7 dh nl xh VDDH__label5xt0 sg13_hv_pmos ad=0.51772p pd=2.95u as=0.11475p ps=0.96u w=0.45u l=0.45u pre_layout=0
X8 VDDH__label5xt1 dh__a_1533_212t0 dh VDDH__label5xt0 sg13_hv_pmos ad=0.9882p pd=5.69u as=0.51772p ps=2.95u w=2.44u l=0.45u pre_layout=0
X9 Y__label1xt0 nh__a_381_812t2 VSS__label3xt3 VSS__label3xt2 sg13_hv_nmos ad=0.486p pd=3.21u as=0.486p ps=3.21u w=1.2u l=0.45u pre_layout=0
X10 dl nh xl VDDH__label5xt0 sg13_hv_pmos ad=0.51772p pd=2.95u as=0.18225p ps=1.71u w=0.45u l=0.45u pre_layout=0
X11 nl__a_381_212t1 an VSS__label3xt1 VSS__label3xt0 sg13_hv_nmos ad=0.9882p pd=5.69u as=0.9882p ps=5.69u w=2.44u l=0.45u pre_layout=0
X12 VDDH__label5xt2 dl__a_957_1210t0 dl VDDH__label5xt0 sg13_hv_pmos ad=0.51248p pd=2.95u as=0.51772p ps=2.95u w=2.44u l=0.45u pre_layout=0
Rw0 Y Y__label1xt1 38.616
Rw1 Y Y__label1xt0 18.4855
Rw2 A__label0xn0 A__label0xt1 47.6977
Rw3 A__label0xn0 A__label0xt0 24.7397
Rw4 A A__label0xt2 36.4748
Rw5 A A__label0xn0 10.6268
Rw6 VDD__label2xn0 VDD__label2xt1 17.4268
Rw7 VDD__label2xn0 VDD__label2xt0 8.60797
Rw8 VDD VDD__label2xn0 1.3205
Rw9 VDDH__label5xt0 VDDH__label5xt1 118.101
Rw10 VDDH VDDH__label5xn1 13.1172
Rw11 VDDH__label5xn1 VDDH__label5xt2 3.5101
Rw12 VDDH__label5xn1 VDDH__label5xt1 49.1161
Rw13 VDDH__label5xn1 VDDH__label5xt0 48.2246
Rw14 VSS__label3xn19 VSS__label3xt2 5988.8
Rw15 VSS__label3xn19 VSS__label3xt4 661.765
Rw16 VSS__label3xn19 VSS__label3xt5 1351.49
Rw17 VSS__label3xn19 VSS__label3xt6 139025
Rw18 VSS__label3xn19 VSS__label3xt7 1409.24
Rw19 VSS__label3xn19 VSS__label3xn21 4103.71
Rw20 VSS__label3xn19 VSS__label3xt1 35843.4
Rw21 VSS__label3xt6 VSS__label3xt7 5730.07
Rw22 VSS__label3xt0 VSS__label3xt6 2616.28
Rw23 VSS__label3xt0 VSS__label3xt2 2.14669e+09
Rw24 VSS__label3xt1 VSS__label3xt7 1236.83
Rw25 VSS__label3xt1 VSS__label3xt6 145741
Rw26 VSS__label3xt1 VSS__label3xt5 1363.64
Rw27 VSS__label3xt5 VSS__label3xt7 53.5644
Rw28 VSS__label3xt5 VSS__label3xt6 5495.87
Rw29 VSS__label3xn21 VSS__label3xt3 44.1403
Rw30 VSS__label3xn21 VSS__label3xt0 1986.79
Rw31 VSS__label3xn21 VSS__label3xt2 1103.73
Rw32 VSS__label3xn21 VSS__label3xt1 43.1717
Rw33 VSS__label3xn21 VSS__label3xt7 141.604
Rw34 VSS__label3xn21 VSS__label3xt6 16685.9
Rw35 VSS__label3xn21 VSS__label3xt5 156.123
Rw36 VSS VSS__label3xt3 31.8632
Rw37 VSS VSS__label3xn21 0.879313
Rw38 VSS VSS__label3xt1 34.5816
Rw39 VSS VSS__label3xt7 119.36
Rw40 VSS VSS__label3xt6 14064.7
Rw41 VSS VSS__label3xn19 3459.07
Rw42 VSS VSS__label3xt5 131.598
Rw43 nl__a_381_212n0 nl__a_381_212t1 5.56542
Rw44 nl__a_381_212n0 nl__a_381_212t0 18.5522
Rw45 nl nl__a_381_212n0 37.3926
Rw46 dh dh__a_1533_212t0 50.4916
Rw47 an__a_291_138n1 an__a_291_138t1 26.3701
Rw48 an__a_291_138n1 an__a_291_138t0 26.3701
Rw49 an__a_291_138n0 an__a_291_138n1 52.8784
Rw50 an__a_291_138n0 an__a_291_138t2 15.0005
Rw51 an an__a_291_138n0 16.9568
Rw52 xl xl__a_786_1210t0 72.8306
Rw53 dl dl__a_957_1210t0 50.4916
Rw54 nh__a_381_812n0 nh__a_381_812t1 17.0005
Rw55 nh__a_381_812n0 nh__a_381_812n3 22.5939
Rw56 nh__a_381_812n0 nh__a_381_812t4 506.033
Rw57 nh__a_381_812n0 nh__a_381_812n2 22.2816
Rw58 nh__a_381_812n3 nh__a_381_812t0 4.09579
Rw59 nh nh__a_381_812n3 35.1582
Rw60 nh__a_381_812n2 nh__a_381_812t3 15.0005
Rw61 nh__a_381_812n2 nh__a_381_812t2 56.8165
Rw62 nh__a_381_812n2 nh__a_381_812t4 16.1394
Cw0 A__label0xn0 VDDH__label5xt0 6.8647e-16
Cw1 A__label0xn0 VDD__label2xn0 1.11228e-16
Cw2 A__label0xn0 VDD__label2xt0 1.11228e-16
Cw3 A__label0xn0 VSS 3.5496e-16
Cw4 A__label0xn0 Y__label1xt0 1.268e-17
Cw5 A__label0xn0 an__a_291_138n0 2.87828e-16
Cw6 A__label0xn0 an__a_291_138n1 2.87828e-16
Cw7 A__label0xn0 dh__a_1533_212t0 2.015e-18
Cw8 A__label0xn0 dl__a_957_1210t0 5.65e-19
Cw9 A__label0xn0 nh__a_381_812n0 2.48598e-16
Cw10 A__label0xn0 nh__a_381_812n2 2.48598e-16
Cw11 A__label0xn0 nl__a_381_212n0 4.2338e-16
Cw12 A__label0xn0 xh 8.865e-18
Cw13 A__label0xn0 xl__a_786_1210t0 2.8285e-17
Cw14 A__label0xt1 VDDH__label5xt0 3.43235e-16
Cw15 A__label0xt1 VDD__label2xt0 1.11228e-16
Cw16 A__label0xt1 VSS 1.7748e-16
Cw17 A__label0xt1 Y__label1xt1 6.34e-18
Cw18 A__label0xt1 an__a_291_138n1 2.87828e-16
Cw19 A__label0xt1 dh__a_1533_212t0 1.0075e-18
Cw20 A__label0xt1 dl__a_957_1210t0 2.825e-19
Cw21 A__label0xt1 nh__a_381_812n3 2.48598e-16
Cw22 A__label0xt1 nl__a_381_212t0 2.1169e-16
Cw23 A__label0xt1 xh 4.4325e-18
Cw24 A__label0xt1 xl__a_786_1210t0 1.41425e-17
Cw25 A__label0xt2 VDDH__label5xt0 3.43235e-16
Cw26 A__label0xt2 VDD__label2xt0 1.11228e-16
Cw27 A__label0xt2 VSS 1.7748e-16
Cw28 A__label0xt2 Y__label1xt1 6.34e-18
Cw29 A__label0xt2 an__a_291_138t0 2.87828e-16
Cw30 A__label0xt2 dh__a_1533_212t0 1.0075e-18
Cw31 A__label0xt2 dl__a_957_1210t0 2.825e-19
Cw32 A__label0xt2 nh__a_381_812t2 2.48598e-16
Cw33 A__label0xt2 nl__a_381_212t1 2.1169e-16
Cw34 A__label0xt2 xh 4.4325e-18
Cw35 A__label0xt2 xl__a_786_1210t0 1.41425e-17
Cw36 VDDH__label5xt0 VDD__label2xn0 1.66188e-16
Cw37 VDDH__label5xt0 VDD__label2xt0 4.98563e-16
Cw38 VDDH__label5xt0 VSS 1.3017e-15
Cw39 VDDH__label5xt0 Y__label1xt0 3.68855e-16
Cw40 VDDH__label5xt0 Y__label1xt1 3.68855e-16
Cw41 VDDH__label5xt0 an__a_291_138n0 1.6825e-16
Cw42 VDDH__label5xt0 an__a_291_138n1 3.365e-16
Cw43 VDDH__label5xt0 an__a_291_138t0 1.6825e-16
Cw44 VDDH__label5xt0 dh__a_1533_212t0 2.0864e-16
Cw45 VDDH__label5xt0 dl__a_957_1210t0 2.8834e-16
Cw46 VDDH__label5xt0 nh__a_381_812n0 3.21955e-16
Cw47 VDDH__label5xt0 nh__a_381_812n2 3.21955e-16
Cw48 VDDH__label5xt0 nh__a_381_812n3 3.21955e-16
Cw49 VDDH__label5xt0 nh__a_381_812t2 3.21955e-16
Cw50 VDDH__label5xt0 nl__a_381_212n0 1.19845e-16
Cw51 VDDH__label5xt0 nl__a_381_212t0 5.99225e-17
Cw52 VDDH__label5xt0 nl__a_381_212t1 5.99225e-17
Cw53 VDDH__label5xt0 xh 1.717e-17
Cw54 VDDH__label5xt0 xl__a_786_1210t0 1.3565e-16
Cw55 VDDH__label5xt0 yp 6.322e-17
Cw56 VDD__label2xn0 VSS 1.04033e-16
Cw57 VDD__label2xn0 Y__label1xt0 2.85175e-17
Cw58 VDD__label2xn0 an__a_291_138n0 1.1895e-16
Cw59 VDD__label2xn0 dh__a_1533_212t0 1.22625e-17
Cw60 VDD__label2xn0 dl__a_957_1210t0 7.0975e-18
Cw61 VDD__label2xn0 nh__a_381_812n0 3.358e-17
Cw62 VDD__label2xn0 nl__a_381_212n0 2.395e-18
Cw63 VDD__label2xn0 xl__a_786_1210t0 8.8075e-18
Cw64 VDD__label2xt0 VSS 3.12098e-16
Cw65 VDD__label2xt0 Y__label1xt0 2.85175e-17
Cw66 VDD__label2xt0 Y__label1xt1 5.7035e-17
Cw67 VDD__label2xt0 an__a_291_138n1 2.379e-16
Cw68 VDD__label2xt0 an__a_291_138t0 1.1895e-16
Cw69 VDD__label2xt0 dh__a_1533_212t0 3.67875e-17
Cw70 VDD__label2xt0 dl__a_957_1210t0 2.12925e-17
Cw71 VDD__label2xt0 nh__a_381_812n2 3.358e-17
Cw72 VDD__label2xt0 nh__a_381_812n3 3.358e-17
Cw73 VDD__label2xt0 nh__a_381_812t2 3.358e-17
Cw74 VDD__label2xt0 nl__a_381_212n0 2.395e-18
Cw75 VDD__label2xt0 nl__a_381_212t0 2.395e-18
Cw76 VDD__label2xt0 nl__a_381_212t1 2.395e-18
Cw77 VDD__label2xt0 xl__a_786_1210t0 2.64225e-17
Cw78 VSS Y__label1xt0 1.03105e-16
Cw79 VSS Y__label1xt1 1.03105e-16
Cw80 VSS an__a_291_138n0 1.86883e-16
Cw81 VSS an__a_291_138n1 3.73765e-16
Cw82 VSS an__a_291_138t0 1.86883e-16
Cw83 VSS dh__a_1533_212t0 1.0232e-16
Cw84 VSS dl__a_957_1210t0 7.945e-17
Cw85 VSS nh__a_381_812n0 3.5173e-16
Cw86 VSS nh__a_381_812n2 3.5173e-16
Cw87 VSS nh__a_381_812n3 3.5173e-16
Cw88 VSS nh__a_381_812t2 3.5173e-16
Cw89 VSS nl__a_381_212n0 9.4095e-17
Cw90 VSS nl__a_381_212t0 4.70475e-17
Cw91 VSS nl__a_381_212t1 4.70475e-17
Cw92 VSS xh 4.18e-18
Cw93 VSS xl__a_786_1210t0 5.603e-17
Cw94 Y__label1xt0 an__a_291_138n0 5.8e-17
Cw95 Y__label1xt0 an__a_291_138n1 5.8e-17
Cw96 Y__label1xt0 dh__a_1533_212t0 4.2235e-17
Cw97 Y__label1xt0 nh__a_381_812n0 1.06213e-16
Cw98 Y__label1xt0 nh__a_381_812n2 1.06213e-16
Cw99 Y__label1xt0 nl__a_381_212n0 1.3775e-17
Cw100 Y__label1xt0 yp 1.535e-17
Cw101 Y__label1xt1 an__a_291_138n1 5.8e-17
Cw102 Y__label1xt1 an__a_291_138t0 5.8e-17
Cw103 Y__label1xt1 dh__a_1533_212t0 4.2235e-17
Cw104 Y__label1xt1 nh__a_381_812n3 1.06213e-16
Cw105 Y__label1xt1 nh__a_381_812t2 1.06213e-16
Cw106 Y__label1xt1 nl__a_381_212t0 6.8875e-18
Cw107 Y__label1xt1 nl__a_381_212t1 6.8875e-18
Cw108 Y__label1xt1 yp 1.535e-17
Cw109 an__a_291_138n0 dh__a_1533_212t0 2.185e-18
Cw110 an__a_291_138n0 nh__a_381_812n0 4.0525e-17
Cw111 an__a_291_138n0 nl__a_381_212n0 1.14325e-16
Cw112 an__a_291_138n0 xl__a_786_1210t0 8.77975e-17
Cw113 an__a_291_138n1 dh__a_1533_212t0 4.37e-18
Cw114 an__a_291_138n1 nh__a_381_812n2 4.0525e-17
Cw115 an__a_291_138n1 nh__a_381_812n3 4.0525e-17
Cw116 an__a_291_138n1 nl__a_381_212n0 1.14325e-16
Cw117 an__a_291_138n1 nl__a_381_212t0 1.14325e-16
Cw118 an__a_291_138n1 xl__a_786_1210t0 1.75595e-16
Cw119 an__a_291_138t0 dh__a_1533_212t0 2.185e-18
Cw120 an__a_291_138t0 nh__a_381_812t2 4.0525e-17
Cw121 an__a_291_138t0 nl__a_381_212t1 1.14325e-16
Cw122 an__a_291_138t0 xl__a_786_1210t0 8.77975e-17
Cw123 dh__a_1533_212t0 nh__a_381_812n0 3.065e-18
Cw124 dh__a_1533_212t0 nh__a_381_812n2 3.065e-18
Cw125 dh__a_1533_212t0 nh__a_381_812n3 3.065e-18
Cw126 dh__a_1533_212t0 nh__a_381_812t2 3.065e-18
Cw127 dh__a_1533_212t0 nl__a_381_212n0 5.518e-17
Cw128 dh__a_1533_212t0 nl__a_381_212t0 2.759e-17
Cw129 dh__a_1533_212t0 nl__a_381_212t1 2.759e-17
Cw130 dh__a_1533_212t0 xh 1.682e-17
Cw131 dl__a_957_1210t0 nh__a_381_812n0 8.06975e-17
Cw132 dl__a_957_1210t0 nh__a_381_812n2 8.06975e-17
Cw133 dl__a_957_1210t0 nh__a_381_812n3 8.06975e-17
Cw134 dl__a_957_1210t0 nh__a_381_812t2 8.06975e-17
Cw135 dl__a_957_1210t0 xl__a_786_1210t0 8.084e-17
Cw136 nh__a_381_812n0 nl__a_381_212n0 1.63975e-17
Cw137 nh__a_381_812n0 xh 4.1725e-18
Cw138 nh__a_381_812n0 xl__a_786_1210t0 2.82725e-16
Cw139 nh__a_381_812n0 yp 1.2485e-17
Cw140 nh__a_381_812n2 nl__a_381_212n0 1.63975e-17
Cw141 nh__a_381_812n2 xh 4.1725e-18
Cw142 nh__a_381_812n2 xl__a_786_1210t0 2.82725e-16
Cw143 nh__a_381_812n2 yp 1.2485e-17
Cw144 nh__a_381_812n3 nl__a_381_212t0 1.63975e-17
Cw145 nh__a_381_812n3 xh 4.1725e-18
Cw146 nh__a_381_812n3 xl__a_786_1210t0 2.82725e-16
Cw147 nh__a_381_812n3 yp 1.2485e-17
Cw148 nh__a_381_812t2 nl__a_381_212t1 1.63975e-17
Cw149 nh__a_381_812t2 xh 4.1725e-18
Cw150 nh__a_381_812t2 xl__a_786_1210t0 2.82725e-16
Cw151 nh__a_381_812t2 yp 1.2485e-17
Cw152 nl__a_381_212n0 xh 4.0815e-17
Cw153 nl__a_381_212n0 xl__a_786_1210t0 3.04e-17
Cw154 nl__a_381_212t0 xh 2.04075e-17
Cw155 nl__a_381_212t0 xl__a_786_1210t0 1.52e-17
Cw156 nl__a_381_212t1 xh 2.04075e-17
Cw157 nl__a_381_212t1 xl__a_786_1210t0 1.52e-17
Cw158 xh xl__a_786_1210t0 7.02e-18
.ends LSDIO_X1
