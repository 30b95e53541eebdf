// written by hopdelay cases from tests/cases/light.toml
*SPEF "IEEE 1481-1998"
*DESIGN "light"
*DATE ""
*VENDOR "hopdelay"
*PROGRAM "hopdelay cases"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 in_w1_inv4_0p01
*2 d_w1_inv4_0p01
*3 w_w1_inv4_0p01
*4 r_w1_inv4_0p01_1
*5 o_w1_inv4_0p01_1
*6 r_w1_inv4_0p01_2
*7 o_w1_inv4_0p01_2
*8 in_w1_inv4_0p03
*9 d_w1_inv4_0p03
*10 w_w1_inv4_0p03
*11 r_w1_inv4_0p03_1
*12 o_w1_inv4_0p03_1
*13 r_w1_inv4_0p03_2
*14 o_w1_inv4_0p03_2
*15 in_w1_inv4_1
*16 d_w1_inv4_1
*17 w_w1_inv4_1
*18 r_w1_inv4_1_1
*19 o_w1_inv4_1_1
*20 r_w1_inv4_1_2
*21 o_w1_inv4_1_2
*22 in_w1_inv4_4
*23 d_w1_inv4_4
*24 w_w1_inv4_4
*25 r_w1_inv4_4_1
*26 o_w1_inv4_4_1
*27 r_w1_inv4_4_2
*28 o_w1_inv4_4_2
*29 in_w1_buf8_0p01
*30 d_w1_buf8_0p01
*31 w_w1_buf8_0p01
*32 r_w1_buf8_0p01_1
*33 o_w1_buf8_0p01_1
*34 r_w1_buf8_0p01_2
*35 o_w1_buf8_0p01_2
*36 in_w1_buf8_0p03
*37 d_w1_buf8_0p03
*38 w_w1_buf8_0p03
*39 r_w1_buf8_0p03_1
*40 o_w1_buf8_0p03_1
*41 r_w1_buf8_0p03_2
*42 o_w1_buf8_0p03_2
*43 in_w1_buf8_1
*44 d_w1_buf8_1
*45 w_w1_buf8_1
*46 r_w1_buf8_1_1
*47 o_w1_buf8_1_1
*48 r_w1_buf8_1_2
*49 o_w1_buf8_1_2
*50 in_w1_buf8_4
*51 d_w1_buf8_4
*52 w_w1_buf8_4
*53 r_w1_buf8_4_1
*54 o_w1_buf8_4_1
*55 r_w1_buf8_4_2
*56 o_w1_buf8_4_2
*57 in_r2k_inv4_0p01
*58 d_r2k_inv4_0p01
*59 w_r2k_inv4_0p01
*60 r_r2k_inv4_0p01_1
*61 o_r2k_inv4_0p01_1
*62 r_r2k_inv4_0p01_2
*63 o_r2k_inv4_0p01_2
*64 in_r2k_inv4_0p03
*65 d_r2k_inv4_0p03
*66 w_r2k_inv4_0p03
*67 r_r2k_inv4_0p03_1
*68 o_r2k_inv4_0p03_1
*69 r_r2k_inv4_0p03_2
*70 o_r2k_inv4_0p03_2
*71 in_r2k_inv4_1
*72 d_r2k_inv4_1
*73 w_r2k_inv4_1
*74 r_r2k_inv4_1_1
*75 o_r2k_inv4_1_1
*76 r_r2k_inv4_1_2
*77 o_r2k_inv4_1_2
*78 in_r2k_inv4_4
*79 d_r2k_inv4_4
*80 w_r2k_inv4_4
*81 r_r2k_inv4_4_1
*82 o_r2k_inv4_4_1
*83 r_r2k_inv4_4_2
*84 o_r2k_inv4_4_2
*85 in_r2k_buf8_0p01
*86 d_r2k_buf8_0p01
*87 w_r2k_buf8_0p01
*88 r_r2k_buf8_0p01_1
*89 o_r2k_buf8_0p01_1
*90 r_r2k_buf8_0p01_2
*91 o_r2k_buf8_0p01_2
*92 in_r2k_buf8_0p03
*93 d_r2k_buf8_0p03
*94 w_r2k_buf8_0p03
*95 r_r2k_buf8_0p03_1
*96 o_r2k_buf8_0p03_1
*97 r_r2k_buf8_0p03_2
*98 o_r2k_buf8_0p03_2
*99 in_r2k_buf8_1
*100 d_r2k_buf8_1
*101 w_r2k_buf8_1
*102 r_r2k_buf8_1_1
*103 o_r2k_buf8_1_1
*104 r_r2k_buf8_1_2
*105 o_r2k_buf8_1_2
*106 in_r2k_buf8_4
*107 d_r2k_buf8_4
*108 w_r2k_buf8_4
*109 r_r2k_buf8_4_1
*110 o_r2k_buf8_4_1
*111 r_r2k_buf8_4_2
*112 o_r2k_buf8_4_2
*113 in_r1_inv4_0p01
*114 d_r1_inv4_0p01
*115 w_r1_inv4_0p01
*116 r_r1_inv4_0p01_1
*117 o_r1_inv4_0p01_1
*118 in_r1_inv4_0p03
*119 d_r1_inv4_0p03
*120 w_r1_inv4_0p03
*121 r_r1_inv4_0p03_1
*122 o_r1_inv4_0p03_1
*123 in_r1_inv4_1
*124 d_r1_inv4_1
*125 w_r1_inv4_1
*126 r_r1_inv4_1_1
*127 o_r1_inv4_1_1
*128 in_r1_inv4_4
*129 d_r1_inv4_4
*130 w_r1_inv4_4
*131 r_r1_inv4_4_1
*132 o_r1_inv4_4_1
*133 in_r1_buf8_0p01
*134 d_r1_buf8_0p01
*135 w_r1_buf8_0p01
*136 r_r1_buf8_0p01_1
*137 o_r1_buf8_0p01_1
*138 in_r1_buf8_0p03
*139 d_r1_buf8_0p03
*140 w_r1_buf8_0p03
*141 r_r1_buf8_0p03_1
*142 o_r1_buf8_0p03_1
*143 in_r1_buf8_1
*144 d_r1_buf8_1
*145 w_r1_buf8_1
*146 r_r1_buf8_1_1
*147 o_r1_buf8_1_1
*148 in_r1_buf8_4
*149 d_r1_buf8_4
*150 w_r1_buf8_4
*151 r_r1_buf8_4_1
*152 o_r1_buf8_4_1
*153 in_lumped_inv4_0p01
*154 d_lumped_inv4_0p01
*155 w_lumped_inv4_0p01
*156 r_lumped_inv4_0p01_1
*157 o_lumped_inv4_0p01_1
*158 in_lumped_inv4_0p03
*159 d_lumped_inv4_0p03
*160 w_lumped_inv4_0p03
*161 r_lumped_inv4_0p03_1
*162 o_lumped_inv4_0p03_1
*163 in_lumped_inv4_1
*164 d_lumped_inv4_1
*165 w_lumped_inv4_1
*166 r_lumped_inv4_1_1
*167 o_lumped_inv4_1_1
*168 in_lumped_inv4_4
*169 d_lumped_inv4_4
*170 w_lumped_inv4_4
*171 r_lumped_inv4_4_1
*172 o_lumped_inv4_4_1
*173 in_lumped_buf8_0p01
*174 d_lumped_buf8_0p01
*175 w_lumped_buf8_0p01
*176 r_lumped_buf8_0p01_1
*177 o_lumped_buf8_0p01_1
*178 in_lumped_buf8_0p03
*179 d_lumped_buf8_0p03
*180 w_lumped_buf8_0p03
*181 r_lumped_buf8_0p03_1
*182 o_lumped_buf8_0p03_1
*183 in_lumped_buf8_1
*184 d_lumped_buf8_1
*185 w_lumped_buf8_1
*186 r_lumped_buf8_1_1
*187 o_lumped_buf8_1_1
*188 in_lumped_buf8_4
*189 d_lumped_buf8_4
*190 w_lumped_buf8_4
*191 r_lumped_buf8_4_1
*192 o_lumped_buf8_4_1
*193 in_r1k45_inv4_0p03
*194 d_r1k45_inv4_0p03
*195 w_r1k45_inv4_0p03
*196 r_r1k45_inv4_0p03_1
*197 o_r1k45_inv4_0p03_1
*198 r_r1k45_inv4_0p03_2
*199 o_r1k45_inv4_0p03_2
*200 r_r1k45_inv4_0p03_3
*201 o_r1k45_inv4_0p03_3
*202 in_r1k45_inv4_0p7
*203 d_r1k45_inv4_0p7
*204 w_r1k45_inv4_0p7
*205 r_r1k45_inv4_0p7_1
*206 o_r1k45_inv4_0p7_1
*207 r_r1k45_inv4_0p7_2
*208 o_r1k45_inv4_0p7_2
*209 r_r1k45_inv4_0p7_3
*210 o_r1k45_inv4_0p7_3
*211 in_r1k45_inv4_4
*212 d_r1k45_inv4_4
*213 w_r1k45_inv4_4
*214 r_r1k45_inv4_4_1
*215 o_r1k45_inv4_4_1
*216 r_r1k45_inv4_4_2
*217 o_r1k45_inv4_4_2
*218 r_r1k45_inv4_4_3
*219 o_r1k45_inv4_4_3
*220 in_r1k45_buf8_0p03
*221 d_r1k45_buf8_0p03
*222 w_r1k45_buf8_0p03
*223 r_r1k45_buf8_0p03_1
*224 o_r1k45_buf8_0p03_1
*225 r_r1k45_buf8_0p03_2
*226 o_r1k45_buf8_0p03_2
*227 r_r1k45_buf8_0p03_3
*228 o_r1k45_buf8_0p03_3
*229 in_r1k45_buf8_0p7
*230 d_r1k45_buf8_0p7
*231 w_r1k45_buf8_0p7
*232 r_r1k45_buf8_0p7_1
*233 o_r1k45_buf8_0p7_1
*234 r_r1k45_buf8_0p7_2
*235 o_r1k45_buf8_0p7_2
*236 r_r1k45_buf8_0p7_3
*237 o_r1k45_buf8_0p7_3
*238 in_r1k45_buf8_4
*239 d_r1k45_buf8_4
*240 w_r1k45_buf8_4
*241 r_r1k45_buf8_4_1
*242 o_r1k45_buf8_4_1
*243 r_r1k45_buf8_4_2
*244 o_r1k45_buf8_4_2
*245 r_r1k45_buf8_4_3
*246 o_r1k45_buf8_4_3

*PORTS
*1 I
*8 I
*15 I
*22 I
*29 I
*36 I
*43 I
*50 I
*57 I
*64 I
*71 I
*78 I
*85 I
*92 I
*99 I
*106 I
*113 I
*118 I
*123 I
*128 I
*133 I
*138 I
*143 I
*148 I
*153 I
*158 I
*163 I
*168 I
*173 I
*178 I
*183 I
*188 I
*193 I
*202 I
*211 I
*220 I
*229 I
*238 I

*D_NET *3 0.1
*CONN
*I *2:Y O *D sg13g2_inv_4
*I *4:A I
*I *6:A I
*CAP
1 *2:Y 0.00125
2 *3:1 0.0025
3 *4:A 0.0025
4 *3:3 0.0025
5 *3:4 0.0025
6 *3:5 0.0025
7 *3:6 0.0025
8 *3:7 0.0025
9 *3:8 0.0025
10 *3:9 0.0025
11 *3:10 0.0025
12 *3:11 0.0025
13 *3:12 0.0025
14 *3:13 0.0025
15 *3:14 0.0025
16 *3:15 0.0025
17 *3:16 0.0025
18 *3:17 0.0025
19 *3:18 0.0025
20 *3:19 0.0025
21 *3:20 0.0025
22 *3:21 0.0025
23 *3:22 0.0025
24 *3:23 0.0025
25 *3:24 0.0025
26 *3:25 0.0025
27 *3:26 0.0025
28 *3:27 0.0025
29 *3:28 0.0025
30 *3:29 0.0025
31 *3:30 0.0025
32 *3:31 0.0025
33 *3:32 0.0025
34 *3:33 0.0025
35 *3:34 0.0025
36 *3:35 0.0025
37 *3:36 0.0025
38 *3:37 0.0025
39 *3:38 0.0025
40 *3:39 0.0025
41 *6:A 0.00125
*RES
1 *2:Y *3:1 250
2 *3:1 *4:A 250
3 *4:A *3:3 250
4 *3:3 *3:4 250
5 *3:4 *3:5 250
6 *3:5 *3:6 250
7 *3:6 *3:7 250
8 *3:7 *3:8 250
9 *3:8 *3:9 250
10 *3:9 *3:10 250
11 *3:10 *3:11 250
12 *3:11 *3:12 250
13 *3:12 *3:13 250
14 *3:13 *3:14 250
15 *3:14 *3:15 250
16 *3:15 *3:16 250
17 *3:16 *3:17 250
18 *3:17 *3:18 250
19 *3:18 *3:19 250
20 *3:19 *3:20 250
21 *3:20 *3:21 250
22 *3:21 *3:22 250
23 *3:22 *3:23 250
24 *3:23 *3:24 250
25 *3:24 *3:25 250
26 *3:25 *3:26 250
27 *3:26 *3:27 250
28 *3:27 *3:28 250
29 *3:28 *3:29 250
30 *3:29 *3:30 250
31 *3:30 *3:31 250
32 *3:31 *3:32 250
33 *3:32 *3:33 250
34 *3:33 *3:34 250
35 *3:34 *3:35 250
36 *3:35 *3:36 250
37 *3:36 *3:37 250
38 *3:37 *3:38 250
39 *3:38 *3:39 250
40 *3:39 *6:A 250
*END

*D_NET *5 0.01
*CONN
*I *4:Y O *D sg13g2_inv_4
*CAP
1 *4:Y 0.01
*END

*D_NET *7 0.01
*CONN
*I *6:Y O *D sg13g2_inv_4
*CAP
1 *6:Y 0.01
*END

*D_NET *10 0.1
*CONN
*I *9:Y O *D sg13g2_inv_4
*I *11:A I
*I *13:A I
*CAP
1 *9:Y 0.00125
2 *10:1 0.0025
3 *11:A 0.0025
4 *10:3 0.0025
5 *10:4 0.0025
6 *10:5 0.0025
7 *10:6 0.0025
8 *10:7 0.0025
9 *10:8 0.0025
10 *10:9 0.0025
11 *10:10 0.0025
12 *10:11 0.0025
13 *10:12 0.0025
14 *10:13 0.0025
15 *10:14 0.0025
16 *10:15 0.0025
17 *10:16 0.0025
18 *10:17 0.0025
19 *10:18 0.0025
20 *10:19 0.0025
21 *10:20 0.0025
22 *10:21 0.0025
23 *10:22 0.0025
24 *10:23 0.0025
25 *10:24 0.0025
26 *10:25 0.0025
27 *10:26 0.0025
28 *10:27 0.0025
29 *10:28 0.0025
30 *10:29 0.0025
31 *10:30 0.0025
32 *10:31 0.0025
33 *10:32 0.0025
34 *10:33 0.0025
35 *10:34 0.0025
36 *10:35 0.0025
37 *10:36 0.0025
38 *10:37 0.0025
39 *10:38 0.0025
40 *10:39 0.0025
41 *13:A 0.00125
*RES
1 *9:Y *10:1 250
2 *10:1 *11:A 250
3 *11:A *10:3 250
4 *10:3 *10:4 250
5 *10:4 *10:5 250
6 *10:5 *10:6 250
7 *10:6 *10:7 250
8 *10:7 *10:8 250
9 *10:8 *10:9 250
10 *10:9 *10:10 250
11 *10:10 *10:11 250
12 *10:11 *10:12 250
13 *10:12 *10:13 250
14 *10:13 *10:14 250
15 *10:14 *10:15 250
16 *10:15 *10:16 250
17 *10:16 *10:17 250
18 *10:17 *10:18 250
19 *10:18 *10:19 250
20 *10:19 *10:20 250
21 *10:20 *10:21 250
22 *10:21 *10:22 250
23 *10:22 *10:23 250
24 *10:23 *10:24 250
25 *10:24 *10:25 250
26 *10:25 *10:26 250
27 *10:26 *10:27 250
28 *10:27 *10:28 250
29 *10:28 *10:29 250
30 *10:29 *10:30 250
31 *10:30 *10:31 250
32 *10:31 *10:32 250
33 *10:32 *10:33 250
34 *10:33 *10:34 250
35 *10:34 *10:35 250
36 *10:35 *10:36 250
37 *10:36 *10:37 250
38 *10:37 *10:38 250
39 *10:38 *10:39 250
40 *10:39 *13:A 250
*END

*D_NET *12 0.01
*CONN
*I *11:Y O *D sg13g2_inv_4
*CAP
1 *11:Y 0.01
*END

*D_NET *14 0.01
*CONN
*I *13:Y O *D sg13g2_inv_4
*CAP
1 *13:Y 0.01
*END

*D_NET *17 0.1
*CONN
*I *16:Y O *D sg13g2_inv_4
*I *18:A I
*I *20:A I
*CAP
1 *16:Y 0.00125
2 *17:1 0.0025
3 *18:A 0.0025
4 *17:3 0.0025
5 *17:4 0.0025
6 *17:5 0.0025
7 *17:6 0.0025
8 *17:7 0.0025
9 *17:8 0.0025
10 *17:9 0.0025
11 *17:10 0.0025
12 *17:11 0.0025
13 *17:12 0.0025
14 *17:13 0.0025
15 *17:14 0.0025
16 *17:15 0.0025
17 *17:16 0.0025
18 *17:17 0.0025
19 *17:18 0.0025
20 *17:19 0.0025
21 *17:20 0.0025
22 *17:21 0.0025
23 *17:22 0.0025
24 *17:23 0.0025
25 *17:24 0.0025
26 *17:25 0.0025
27 *17:26 0.0025
28 *17:27 0.0025
29 *17:28 0.0025
30 *17:29 0.0025
31 *17:30 0.0025
32 *17:31 0.0025
33 *17:32 0.0025
34 *17:33 0.0025
35 *17:34 0.0025
36 *17:35 0.0025
37 *17:36 0.0025
38 *17:37 0.0025
39 *17:38 0.0025
40 *17:39 0.0025
41 *20:A 0.00125
*RES
1 *16:Y *17:1 250
2 *17:1 *18:A 250
3 *18:A *17:3 250
4 *17:3 *17:4 250
5 *17:4 *17:5 250
6 *17:5 *17:6 250
7 *17:6 *17:7 250
8 *17:7 *17:8 250
9 *17:8 *17:9 250
10 *17:9 *17:10 250
11 *17:10 *17:11 250
12 *17:11 *17:12 250
13 *17:12 *17:13 250
14 *17:13 *17:14 250
15 *17:14 *17:15 250
16 *17:15 *17:16 250
17 *17:16 *17:17 250
18 *17:17 *17:18 250
19 *17:18 *17:19 250
20 *17:19 *17:20 250
21 *17:20 *17:21 250
22 *17:21 *17:22 250
23 *17:22 *17:23 250
24 *17:23 *17:24 250
25 *17:24 *17:25 250
26 *17:25 *17:26 250
27 *17:26 *17:27 250
28 *17:27 *17:28 250
29 *17:28 *17:29 250
30 *17:29 *17:30 250
31 *17:30 *17:31 250
32 *17:31 *17:32 250
33 *17:32 *17:33 250
34 *17:33 *17:34 250
35 *17:34 *17:35 250
36 *17:35 *17:36 250
37 *17:36 *17:37 250
38 *17:37 *17:38 250
39 *17:38 *17:39 250
40 *17:39 *20:A 250
*END

*D_NET *19 0.01
*CONN
*I *18:Y O *D sg13g2_inv_4
*CAP
1 *18:Y 0.01
*END

*D_NET *21 0.01
*CONN
*I *20:Y O *D sg13g2_inv_4
*CAP
1 *20:Y 0.01
*END

*D_NET *24 0.1
*CONN
*I *23:Y O *D sg13g2_inv_4
*I *25:A I
*I *27:A I
*CAP
1 *23:Y 0.00125
2 *24:1 0.0025
3 *25:A 0.0025
4 *24:3 0.0025
5 *24:4 0.0025
6 *24:5 0.0025
7 *24:6 0.0025
8 *24:7 0.0025
9 *24:8 0.0025
10 *24:9 0.0025
11 *24:10 0.0025
12 *24:11 0.0025
13 *24:12 0.0025
14 *24:13 0.0025
15 *24:14 0.0025
16 *24:15 0.0025
17 *24:16 0.0025
18 *24:17 0.0025
19 *24:18 0.0025
20 *24:19 0.0025
21 *24:20 0.0025
22 *24:21 0.0025
23 *24:22 0.0025
24 *24:23 0.0025
25 *24:24 0.0025
26 *24:25 0.0025
27 *24:26 0.0025
28 *24:27 0.0025
29 *24:28 0.0025
30 *24:29 0.0025
31 *24:30 0.0025
32 *24:31 0.0025
33 *24:32 0.0025
34 *24:33 0.0025
35 *24:34 0.0025
36 *24:35 0.0025
37 *24:36 0.0025
38 *24:37 0.0025
39 *24:38 0.0025
40 *24:39 0.0025
41 *27:A 0.00125
*RES
1 *23:Y *24:1 250
2 *24:1 *25:A 250
3 *25:A *24:3 250
4 *24:3 *24:4 250
5 *24:4 *24:5 250
6 *24:5 *24:6 250
7 *24:6 *24:7 250
8 *24:7 *24:8 250
9 *24:8 *24:9 250
10 *24:9 *24:10 250
11 *24:10 *24:11 250
12 *24:11 *24:12 250
13 *24:12 *24:13 250
14 *24:13 *24:14 250
15 *24:14 *24:15 250
16 *24:15 *24:16 250
17 *24:16 *24:17 250
18 *24:17 *24:18 250
19 *24:18 *24:19 250
20 *24:19 *24:20 250
21 *24:20 *24:21 250
22 *24:21 *24:22 250
23 *24:22 *24:23 250
24 *24:23 *24:24 250
25 *24:24 *24:25 250
26 *24:25 *24:26 250
27 *24:26 *24:27 250
28 *24:27 *24:28 250
29 *24:28 *24:29 250
30 *24:29 *24:30 250
31 *24:30 *24:31 250
32 *24:31 *24:32 250
33 *24:32 *24:33 250
34 *24:33 *24:34 250
35 *24:34 *24:35 250
36 *24:35 *24:36 250
37 *24:36 *24:37 250
38 *24:37 *24:38 250
39 *24:38 *24:39 250
40 *24:39 *27:A 250
*END

*D_NET *26 0.01
*CONN
*I *25:Y O *D sg13g2_inv_4
*CAP
1 *25:Y 0.01
*END

*D_NET *28 0.01
*CONN
*I *27:Y O *D sg13g2_inv_4
*CAP
1 *27:Y 0.01
*END

*D_NET *31 0.1
*CONN
*I *30:X O *D sg13g2_buf_8
*I *32:A I
*I *34:A I
*CAP
1 *30:X 0.00125
2 *31:1 0.0025
3 *32:A 0.0025
4 *31:3 0.0025
5 *31:4 0.0025
6 *31:5 0.0025
7 *31:6 0.0025
8 *31:7 0.0025
9 *31:8 0.0025
10 *31:9 0.0025
11 *31:10 0.0025
12 *31:11 0.0025
13 *31:12 0.0025
14 *31:13 0.0025
15 *31:14 0.0025
16 *31:15 0.0025
17 *31:16 0.0025
18 *31:17 0.0025
19 *31:18 0.0025
20 *31:19 0.0025
21 *31:20 0.0025
22 *31:21 0.0025
23 *31:22 0.0025
24 *31:23 0.0025
25 *31:24 0.0025
26 *31:25 0.0025
27 *31:26 0.0025
28 *31:27 0.0025
29 *31:28 0.0025
30 *31:29 0.0025
31 *31:30 0.0025
32 *31:31 0.0025
33 *31:32 0.0025
34 *31:33 0.0025
35 *31:34 0.0025
36 *31:35 0.0025
37 *31:36 0.0025
38 *31:37 0.0025
39 *31:38 0.0025
40 *31:39 0.0025
41 *34:A 0.00125
*RES
1 *30:X *31:1 250
2 *31:1 *32:A 250
3 *32:A *31:3 250
4 *31:3 *31:4 250
5 *31:4 *31:5 250
6 *31:5 *31:6 250
7 *31:6 *31:7 250
8 *31:7 *31:8 250
9 *31:8 *31:9 250
10 *31:9 *31:10 250
11 *31:10 *31:11 250
12 *31:11 *31:12 250
13 *31:12 *31:13 250
14 *31:13 *31:14 250
15 *31:14 *31:15 250
16 *31:15 *31:16 250
17 *31:16 *31:17 250
18 *31:17 *31:18 250
19 *31:18 *31:19 250
20 *31:19 *31:20 250
21 *31:20 *31:21 250
22 *31:21 *31:22 250
23 *31:22 *31:23 250
24 *31:23 *31:24 250
25 *31:24 *31:25 250
26 *31:25 *31:26 250
27 *31:26 *31:27 250
28 *31:27 *31:28 250
29 *31:28 *31:29 250
30 *31:29 *31:30 250
31 *31:30 *31:31 250
32 *31:31 *31:32 250
33 *31:32 *31:33 250
34 *31:33 *31:34 250
35 *31:34 *31:35 250
36 *31:35 *31:36 250
37 *31:36 *31:37 250
38 *31:37 *31:38 250
39 *31:38 *31:39 250
40 *31:39 *34:A 250
*END

*D_NET *33 0.01
*CONN
*I *32:X O *D sg13g2_buf_8
*CAP
1 *32:X 0.01
*END

*D_NET *35 0.01
*CONN
*I *34:X O *D sg13g2_buf_8
*CAP
1 *34:X 0.01
*END

*D_NET *38 0.1
*CONN
*I *37:X O *D sg13g2_buf_8
*I *39:A I
*I *41:A I
*CAP
1 *37:X 0.00125
2 *38:1 0.0025
3 *39:A 0.0025
4 *38:3 0.0025
5 *38:4 0.0025
6 *38:5 0.0025
7 *38:6 0.0025
8 *38:7 0.0025
9 *38:8 0.0025
10 *38:9 0.0025
11 *38:10 0.0025
12 *38:11 0.0025
13 *38:12 0.0025
14 *38:13 0.0025
15 *38:14 0.0025
16 *38:15 0.0025
17 *38:16 0.0025
18 *38:17 0.0025
19 *38:18 0.0025
20 *38:19 0.0025
21 *38:20 0.0025
22 *38:21 0.0025
23 *38:22 0.0025
24 *38:23 0.0025
25 *38:24 0.0025
26 *38:25 0.0025
27 *38:26 0.0025
28 *38:27 0.0025
29 *38:28 0.0025
30 *38:29 0.0025
31 *38:30 0.0025
32 *38:31 0.0025
33 *38:32 0.0025
34 *38:33 0.0025
35 *38:34 0.0025
36 *38:35 0.0025
37 *38:36 0.0025
38 *38:37 0.0025
39 *38:38 0.0025
40 *38:39 0.0025
41 *41:A 0.00125
*RES
1 *37:X *38:1 250
2 *38:1 *39:A 250
3 *39:A *38:3 250
4 *38:3 *38:4 250
5 *38:4 *38:5 250
6 *38:5 *38:6 250
7 *38:6 *38:7 250
8 *38:7 *38:8 250
9 *38:8 *38:9 250
10 *38:9 *38:10 250
11 *38:10 *38:11 250
12 *38:11 *38:12 250
13 *38:12 *38:13 250
14 *38:13 *38:14 250
15 *38:14 *38:15 250
16 *38:15 *38:16 250
17 *38:16 *38:17 250
18 *38:17 *38:18 250
19 *38:18 *38:19 250
20 *38:19 *38:20 250
21 *38:20 *38:21 250
22 *38:21 *38:22 250
23 *38:22 *38:23 250
24 *38:23 *38:24 250
25 *38:24 *38:25 250
26 *38:25 *38:26 250
27 *38:26 *38:27 250
28 *38:27 *38:28 250
29 *38:28 *38:29 250
30 *38:29 *38:30 250
31 *38:30 *38:31 250
32 *38:31 *38:32 250
33 *38:32 *38:33 250
34 *38:33 *38:34 250
35 *38:34 *38:35 250
36 *38:35 *38:36 250
37 *38:36 *38:37 250
38 *38:37 *38:38 250
39 *38:38 *38:39 250
40 *38:39 *41:A 250
*END

*D_NET *40 0.01
*CONN
*I *39:X O *D sg13g2_buf_8
*CAP
1 *39:X 0.01
*END

*D_NET *42 0.01
*CONN
*I *41:X O *D sg13g2_buf_8
*CAP
1 *41:X 0.01
*END

*D_NET *45 0.1
*CONN
*I *44:X O *D sg13g2_buf_8
*I *46:A I
*I *48:A I
*CAP
1 *44:X 0.00125
2 *45:1 0.0025
3 *46:A 0.0025
4 *45:3 0.0025
5 *45:4 0.0025
6 *45:5 0.0025
7 *45:6 0.0025
8 *45:7 0.0025
9 *45:8 0.0025
10 *45:9 0.0025
11 *45:10 0.0025
12 *45:11 0.0025
13 *45:12 0.0025
14 *45:13 0.0025
15 *45:14 0.0025
16 *45:15 0.0025
17 *45:16 0.0025
18 *45:17 0.0025
19 *45:18 0.0025
20 *45:19 0.0025
21 *45:20 0.0025
22 *45:21 0.0025
23 *45:22 0.0025
24 *45:23 0.0025
25 *45:24 0.0025
26 *45:25 0.0025
27 *45:26 0.0025
28 *45:27 0.0025
29 *45:28 0.0025
30 *45:29 0.0025
31 *45:30 0.0025
32 *45:31 0.0025
33 *45:32 0.0025
34 *45:33 0.0025
35 *45:34 0.0025
36 *45:35 0.0025
37 *45:36 0.0025
38 *45:37 0.0025
39 *45:38 0.0025
40 *45:39 0.0025
41 *48:A 0.00125
*RES
1 *44:X *45:1 250
2 *45:1 *46:A 250
3 *46:A *45:3 250
4 *45:3 *45:4 250
5 *45:4 *45:5 250
6 *45:5 *45:6 250
7 *45:6 *45:7 250
8 *45:7 *45:8 250
9 *45:8 *45:9 250
10 *45:9 *45:10 250
11 *45:10 *45:11 250
12 *45:11 *45:12 250
13 *45:12 *45:13 250
14 *45:13 *45:14 250
15 *45:14 *45:15 250
16 *45:15 *45:16 250
17 *45:16 *45:17 250
18 *45:17 *45:18 250
19 *45:18 *45:19 250
20 *45:19 *45:20 250
21 *45:20 *45:21 250
22 *45:21 *45:22 250
23 *45:22 *45:23 250
24 *45:23 *45:24 250
25 *45:24 *45:25 250
26 *45:25 *45:26 250
27 *45:26 *45:27 250
28 *45:27 *45:28 250
29 *45:28 *45:29 250
30 *45:29 *45:30 250
31 *45:30 *45:31 250
32 *45:31 *45:32 250
33 *45:32 *45:33 250
34 *45:33 *45:34 250
35 *45:34 *45:35 250
36 *45:35 *45:36 250
37 *45:36 *45:37 250
38 *45:37 *45:38 250
39 *45:38 *45:39 250
40 *45:39 *48:A 250
*END

*D_NET *47 0.01
*CONN
*I *46:X O *D sg13g2_buf_8
*CAP
1 *46:X 0.01
*END

*D_NET *49 0.01
*CONN
*I *48:X O *D sg13g2_buf_8
*CAP
1 *48:X 0.01
*END

*D_NET *52 0.1
*CONN
*I *51:X O *D sg13g2_buf_8
*I *53:A I
*I *55:A I
*CAP
1 *51:X 0.00125
2 *52:1 0.0025
3 *53:A 0.0025
4 *52:3 0.0025
5 *52:4 0.0025
6 *52:5 0.0025
7 *52:6 0.0025
8 *52:7 0.0025
9 *52:8 0.0025
10 *52:9 0.0025
11 *52:10 0.0025
12 *52:11 0.0025
13 *52:12 0.0025
14 *52:13 0.0025
15 *52:14 0.0025
16 *52:15 0.0025
17 *52:16 0.0025
18 *52:17 0.0025
19 *52:18 0.0025
20 *52:19 0.0025
21 *52:20 0.0025
22 *52:21 0.0025
23 *52:22 0.0025
24 *52:23 0.0025
25 *52:24 0.0025
26 *52:25 0.0025
27 *52:26 0.0025
28 *52:27 0.0025
29 *52:28 0.0025
30 *52:29 0.0025
31 *52:30 0.0025
32 *52:31 0.0025
33 *52:32 0.0025
34 *52:33 0.0025
35 *52:34 0.0025
36 *52:35 0.0025
37 *52:36 0.0025
38 *52:37 0.0025
39 *52:38 0.0025
40 *52:39 0.0025
41 *55:A 0.00125
*RES
1 *51:X *52:1 250
2 *52:1 *53:A 250
3 *53:A *52:3 250
4 *52:3 *52:4 250
5 *52:4 *52:5 250
6 *52:5 *52:6 250
7 *52:6 *52:7 250
8 *52:7 *52:8 250
9 *52:8 *52:9 250
10 *52:9 *52:10 250
11 *52:10 *52:11 250
12 *52:11 *52:12 250
13 *52:12 *52:13 250
14 *52:13 *52:14 250
15 *52:14 *52:15 250
16 *52:15 *52:16 250
17 *52:16 *52:17 250
18 *52:17 *52:18 250
19 *52:18 *52:19 250
20 *52:19 *52:20 250
21 *52:20 *52:21 250
22 *52:21 *52:22 250
23 *52:22 *52:23 250
24 *52:23 *52:24 250
25 *52:24 *52:25 250
26 *52:25 *52:26 250
27 *52:26 *52:27 250
28 *52:27 *52:28 250
29 *52:28 *52:29 250
30 *52:29 *52:30 250
31 *52:30 *52:31 250
32 *52:31 *52:32 250
33 *52:32 *52:33 250
34 *52:33 *52:34 250
35 *52:34 *52:35 250
36 *52:35 *52:36 250
37 *52:36 *52:37 250
38 *52:37 *52:38 250
39 *52:38 *52:39 250
40 *52:39 *55:A 250
*END

*D_NET *54 0.01
*CONN
*I *53:X O *D sg13g2_buf_8
*CAP
1 *53:X 0.01
*END

*D_NET *56 0.01
*CONN
*I *55:X O *D sg13g2_buf_8
*CAP
1 *55:X 0.01
*END

*D_NET *59 0.05
*CONN
*I *58:Y O *D sg13g2_inv_4
*I *60:A I
*I *62:A I
*CAP
1 *58:Y 0.00125
2 *60:A 0.0025
3 *59:2 0.0025
4 *59:3 0.0025
5 *59:4 0.0025
6 *59:5 0.0025
7 *59:6 0.0025
8 *59:7 0.0025
9 *59:8 0.0025
10 *59:9 0.0025
11 *59:10 0.0025
12 *59:11 0.0025
13 *59:12 0.0025
14 *59:13 0.0025
15 *59:14 0.0025
16 *59:15 0.0025
17 *59:16 0.0025
18 *59:17 0.0025
19 *59:18 0.0025
20 *59:19 0.0025
21 *62:A 0.00125
*RES
1 *58:Y *60:A 100
2 *60:A *59:2 100
3 *59:2 *59:3 100
4 *59:3 *59:4 100
5 *59:4 *59:5 100
6 *59:5 *59:6 100
7 *59:6 *59:7 100
8 *59:7 *59:8 100
9 *59:8 *59:9 100
10 *59:9 *59:10 100
11 *59:10 *59:11 100
12 *59:11 *59:12 100
13 *59:12 *59:13 100
14 *59:13 *59:14 100
15 *59:14 *59:15 100
16 *59:15 *59:16 100
17 *59:16 *59:17 100
18 *59:17 *59:18 100
19 *59:18 *59:19 100
20 *59:19 *62:A 100
*END

*D_NET *61 0.01
*CONN
*I *60:Y O *D sg13g2_inv_4
*CAP
1 *60:Y 0.01
*END

*D_NET *63 0.01
*CONN
*I *62:Y O *D sg13g2_inv_4
*CAP
1 *62:Y 0.01
*END

*D_NET *66 0.05
*CONN
*I *65:Y O *D sg13g2_inv_4
*I *67:A I
*I *69:A I
*CAP
1 *65:Y 0.00125
2 *67:A 0.0025
3 *66:2 0.0025
4 *66:3 0.0025
5 *66:4 0.0025
6 *66:5 0.0025
7 *66:6 0.0025
8 *66:7 0.0025
9 *66:8 0.0025
10 *66:9 0.0025
11 *66:10 0.0025
12 *66:11 0.0025
13 *66:12 0.0025
14 *66:13 0.0025
15 *66:14 0.0025
16 *66:15 0.0025
17 *66:16 0.0025
18 *66:17 0.0025
19 *66:18 0.0025
20 *66:19 0.0025
21 *69:A 0.00125
*RES
1 *65:Y *67:A 100
2 *67:A *66:2 100
3 *66:2 *66:3 100
4 *66:3 *66:4 100
5 *66:4 *66:5 100
6 *66:5 *66:6 100
7 *66:6 *66:7 100
8 *66:7 *66:8 100
9 *66:8 *66:9 100
10 *66:9 *66:10 100
11 *66:10 *66:11 100
12 *66:11 *66:12 100
13 *66:12 *66:13 100
14 *66:13 *66:14 100
15 *66:14 *66:15 100
16 *66:15 *66:16 100
17 *66:16 *66:17 100
18 *66:17 *66:18 100
19 *66:18 *66:19 100
20 *66:19 *69:A 100
*END

*D_NET *68 0.01
*CONN
*I *67:Y O *D sg13g2_inv_4
*CAP
1 *67:Y 0.01
*END

*D_NET *70 0.01
*CONN
*I *69:Y O *D sg13g2_inv_4
*CAP
1 *69:Y 0.01
*END

*D_NET *73 0.05
*CONN
*I *72:Y O *D sg13g2_inv_4
*I *74:A I
*I *76:A I
*CAP
1 *72:Y 0.00125
2 *74:A 0.0025
3 *73:2 0.0025
4 *73:3 0.0025
5 *73:4 0.0025
6 *73:5 0.0025
7 *73:6 0.0025
8 *73:7 0.0025
9 *73:8 0.0025
10 *73:9 0.0025
11 *73:10 0.0025
12 *73:11 0.0025
13 *73:12 0.0025
14 *73:13 0.0025
15 *73:14 0.0025
16 *73:15 0.0025
17 *73:16 0.0025
18 *73:17 0.0025
19 *73:18 0.0025
20 *73:19 0.0025
21 *76:A 0.00125
*RES
1 *72:Y *74:A 100
2 *74:A *73:2 100
3 *73:2 *73:3 100
4 *73:3 *73:4 100
5 *73:4 *73:5 100
6 *73:5 *73:6 100
7 *73:6 *73:7 100
8 *73:7 *73:8 100
9 *73:8 *73:9 100
10 *73:9 *73:10 100
11 *73:10 *73:11 100
12 *73:11 *73:12 100
13 *73:12 *73:13 100
14 *73:13 *73:14 100
15 *73:14 *73:15 100
16 *73:15 *73:16 100
17 *73:16 *73:17 100
18 *73:17 *73:18 100
19 *73:18 *73:19 100
20 *73:19 *76:A 100
*END

*D_NET *75 0.01
*CONN
*I *74:Y O *D sg13g2_inv_4
*CAP
1 *74:Y 0.01
*END

*D_NET *77 0.01
*CONN
*I *76:Y O *D sg13g2_inv_4
*CAP
1 *76:Y 0.01
*END

*D_NET *80 0.05
*CONN
*I *79:Y O *D sg13g2_inv_4
*I *81:A I
*I *83:A I
*CAP
1 *79:Y 0.00125
2 *81:A 0.0025
3 *80:2 0.0025
4 *80:3 0.0025
5 *80:4 0.0025
6 *80:5 0.0025
7 *80:6 0.0025
8 *80:7 0.0025
9 *80:8 0.0025
10 *80:9 0.0025
11 *80:10 0.0025
12 *80:11 0.0025
13 *80:12 0.0025
14 *80:13 0.0025
15 *80:14 0.0025
16 *80:15 0.0025
17 *80:16 0.0025
18 *80:17 0.0025
19 *80:18 0.0025
20 *80:19 0.0025
21 *83:A 0.00125
*RES
1 *79:Y *81:A 100
2 *81:A *80:2 100
3 *80:2 *80:3 100
4 *80:3 *80:4 100
5 *80:4 *80:5 100
6 *80:5 *80:6 100
7 *80:6 *80:7 100
8 *80:7 *80:8 100
9 *80:8 *80:9 100
10 *80:9 *80:10 100
11 *80:10 *80:11 100
12 *80:11 *80:12 100
13 *80:12 *80:13 100
14 *80:13 *80:14 100
15 *80:14 *80:15 100
16 *80:15 *80:16 100
17 *80:16 *80:17 100
18 *80:17 *80:18 100
19 *80:18 *80:19 100
20 *80:19 *83:A 100
*END

*D_NET *82 0.01
*CONN
*I *81:Y O *D sg13g2_inv_4
*CAP
1 *81:Y 0.01
*END

*D_NET *84 0.01
*CONN
*I *83:Y O *D sg13g2_inv_4
*CAP
1 *83:Y 0.01
*END

*D_NET *87 0.05
*CONN
*I *86:X O *D sg13g2_buf_8
*I *88:A I
*I *90:A I
*CAP
1 *86:X 0.00125
2 *88:A 0.0025
3 *87:2 0.0025
4 *87:3 0.0025
5 *87:4 0.0025
6 *87:5 0.0025
7 *87:6 0.0025
8 *87:7 0.0025
9 *87:8 0.0025
10 *87:9 0.0025
11 *87:10 0.0025
12 *87:11 0.0025
13 *87:12 0.0025
14 *87:13 0.0025
15 *87:14 0.0025
16 *87:15 0.0025
17 *87:16 0.0025
18 *87:17 0.0025
19 *87:18 0.0025
20 *87:19 0.0025
21 *90:A 0.00125
*RES
1 *86:X *88:A 100
2 *88:A *87:2 100
3 *87:2 *87:3 100
4 *87:3 *87:4 100
5 *87:4 *87:5 100
6 *87:5 *87:6 100
7 *87:6 *87:7 100
8 *87:7 *87:8 100
9 *87:8 *87:9 100
10 *87:9 *87:10 100
11 *87:10 *87:11 100
12 *87:11 *87:12 100
13 *87:12 *87:13 100
14 *87:13 *87:14 100
15 *87:14 *87:15 100
16 *87:15 *87:16 100
17 *87:16 *87:17 100
18 *87:17 *87:18 100
19 *87:18 *87:19 100
20 *87:19 *90:A 100
*END

*D_NET *89 0.01
*CONN
*I *88:X O *D sg13g2_buf_8
*CAP
1 *88:X 0.01
*END

*D_NET *91 0.01
*CONN
*I *90:X O *D sg13g2_buf_8
*CAP
1 *90:X 0.01
*END

*D_NET *94 0.05
*CONN
*I *93:X O *D sg13g2_buf_8
*I *95:A I
*I *97:A I
*CAP
1 *93:X 0.00125
2 *95:A 0.0025
3 *94:2 0.0025
4 *94:3 0.0025
5 *94:4 0.0025
6 *94:5 0.0025
7 *94:6 0.0025
8 *94:7 0.0025
9 *94:8 0.0025
10 *94:9 0.0025
11 *94:10 0.0025
12 *94:11 0.0025
13 *94:12 0.0025
14 *94:13 0.0025
15 *94:14 0.0025
16 *94:15 0.0025
17 *94:16 0.0025
18 *94:17 0.0025
19 *94:18 0.0025
20 *94:19 0.0025
21 *97:A 0.00125
*RES
1 *93:X *95:A 100
2 *95:A *94:2 100
3 *94:2 *94:3 100
4 *94:3 *94:4 100
5 *94:4 *94:5 100
6 *94:5 *94:6 100
7 *94:6 *94:7 100
8 *94:7 *94:8 100
9 *94:8 *94:9 100
10 *94:9 *94:10 100
11 *94:10 *94:11 100
12 *94:11 *94:12 100
13 *94:12 *94:13 100
14 *94:13 *94:14 100
15 *94:14 *94:15 100
16 *94:15 *94:16 100
17 *94:16 *94:17 100
18 *94:17 *94:18 100
19 *94:18 *94:19 100
20 *94:19 *97:A 100
*END

*D_NET *96 0.01
*CONN
*I *95:X O *D sg13g2_buf_8
*CAP
1 *95:X 0.01
*END

*D_NET *98 0.01
*CONN
*I *97:X O *D sg13g2_buf_8
*CAP
1 *97:X 0.01
*END

*D_NET *101 0.05
*CONN
*I *100:X O *D sg13g2_buf_8
*I *102:A I
*I *104:A I
*CAP
1 *100:X 0.00125
2 *102:A 0.0025
3 *101:2 0.0025
4 *101:3 0.0025
5 *101:4 0.0025
6 *101:5 0.0025
7 *101:6 0.0025
8 *101:7 0.0025
9 *101:8 0.0025
10 *101:9 0.0025
11 *101:10 0.0025
12 *101:11 0.0025
13 *101:12 0.0025
14 *101:13 0.0025
15 *101:14 0.0025
16 *101:15 0.0025
17 *101:16 0.0025
18 *101:17 0.0025
19 *101:18 0.0025
20 *101:19 0.0025
21 *104:A 0.00125
*RES
1 *100:X *102:A 100
2 *102:A *101:2 100
3 *101:2 *101:3 100
4 *101:3 *101:4 100
5 *101:4 *101:5 100
6 *101:5 *101:6 100
7 *101:6 *101:7 100
8 *101:7 *101:8 100
9 *101:8 *101:9 100
10 *101:9 *101:10 100
11 *101:10 *101:11 100
12 *101:11 *101:12 100
13 *101:12 *101:13 100
14 *101:13 *101:14 100
15 *101:14 *101:15 100
16 *101:15 *101:16 100
17 *101:16 *101:17 100
18 *101:17 *101:18 100
19 *101:18 *101:19 100
20 *101:19 *104:A 100
*END

*D_NET *103 0.01
*CONN
*I *102:X O *D sg13g2_buf_8
*CAP
1 *102:X 0.01
*END

*D_NET *105 0.01
*CONN
*I *104:X O *D sg13g2_buf_8
*CAP
1 *104:X 0.01
*END

*D_NET *108 0.05
*CONN
*I *107:X O *D sg13g2_buf_8
*I *109:A I
*I *111:A I
*CAP
1 *107:X 0.00125
2 *109:A 0.0025
3 *108:2 0.0025
4 *108:3 0.0025
5 *108:4 0.0025
6 *108:5 0.0025
7 *108:6 0.0025
8 *108:7 0.0025
9 *108:8 0.0025
10 *108:9 0.0025
11 *108:10 0.0025
12 *108:11 0.0025
13 *108:12 0.0025
14 *108:13 0.0025
15 *108:14 0.0025
16 *108:15 0.0025
17 *108:16 0.0025
18 *108:17 0.0025
19 *108:18 0.0025
20 *108:19 0.0025
21 *111:A 0.00125
*RES
1 *107:X *109:A 100
2 *109:A *108:2 100
3 *108:2 *108:3 100
4 *108:3 *108:4 100
5 *108:4 *108:5 100
6 *108:5 *108:6 100
7 *108:6 *108:7 100
8 *108:7 *108:8 100
9 *108:8 *108:9 100
10 *108:9 *108:10 100
11 *108:10 *108:11 100
12 *108:11 *108:12 100
13 *108:12 *108:13 100
14 *108:13 *108:14 100
15 *108:14 *108:15 100
16 *108:15 *108:16 100
17 *108:16 *108:17 100
18 *108:17 *108:18 100
19 *108:18 *108:19 100
20 *108:19 *111:A 100
*END

*D_NET *110 0.01
*CONN
*I *109:X O *D sg13g2_buf_8
*CAP
1 *109:X 0.01
*END

*D_NET *112 0.01
*CONN
*I *111:X O *D sg13g2_buf_8
*CAP
1 *111:X 0.01
*END

*D_NET *115 0.01
*CONN
*I *114:Y O *D sg13g2_inv_4
*I *116:A I
*CAP
1 *114:Y 0.00125
2 *115:1 0.0025
3 *115:2 0.0025
4 *115:3 0.0025
5 *116:A 0.00125
*RES
1 *114:Y *115:1 0.25
2 *115:1 *115:2 0.25
3 *115:2 *115:3 0.25
4 *115:3 *116:A 0.25
*END

*D_NET *117 0.01
*CONN
*I *116:Y O *D sg13g2_inv_4
*CAP
1 *116:Y 0.01
*END

*D_NET *120 0.01
*CONN
*I *119:Y O *D sg13g2_inv_4
*I *121:A I
*CAP
1 *119:Y 0.00125
2 *120:1 0.0025
3 *120:2 0.0025
4 *120:3 0.0025
5 *121:A 0.00125
*RES
1 *119:Y *120:1 0.25
2 *120:1 *120:2 0.25
3 *120:2 *120:3 0.25
4 *120:3 *121:A 0.25
*END

*D_NET *122 0.01
*CONN
*I *121:Y O *D sg13g2_inv_4
*CAP
1 *121:Y 0.01
*END

*D_NET *125 0.01
*CONN
*I *124:Y O *D sg13g2_inv_4
*I *126:A I
*CAP
1 *124:Y 0.00125
2 *125:1 0.0025
3 *125:2 0.0025
4 *125:3 0.0025
5 *126:A 0.00125
*RES
1 *124:Y *125:1 0.25
2 *125:1 *125:2 0.25
3 *125:2 *125:3 0.25
4 *125:3 *126:A 0.25
*END

*D_NET *127 0.01
*CONN
*I *126:Y O *D sg13g2_inv_4
*CAP
1 *126:Y 0.01
*END

*D_NET *130 0.01
*CONN
*I *129:Y O *D sg13g2_inv_4
*I *131:A I
*CAP
1 *129:Y 0.00125
2 *130:1 0.0025
3 *130:2 0.0025
4 *130:3 0.0025
5 *131:A 0.00125
*RES
1 *129:Y *130:1 0.25
2 *130:1 *130:2 0.25
3 *130:2 *130:3 0.25
4 *130:3 *131:A 0.25
*END

*D_NET *132 0.01
*CONN
*I *131:Y O *D sg13g2_inv_4
*CAP
1 *131:Y 0.01
*END

*D_NET *135 0.01
*CONN
*I *134:X O *D sg13g2_buf_8
*I *136:A I
*CAP
1 *134:X 0.00125
2 *135:1 0.0025
3 *135:2 0.0025
4 *135:3 0.0025
5 *136:A 0.00125
*RES
1 *134:X *135:1 0.25
2 *135:1 *135:2 0.25
3 *135:2 *135:3 0.25
4 *135:3 *136:A 0.25
*END

*D_NET *137 0.01
*CONN
*I *136:X O *D sg13g2_buf_8
*CAP
1 *136:X 0.01
*END

*D_NET *140 0.01
*CONN
*I *139:X O *D sg13g2_buf_8
*I *141:A I
*CAP
1 *139:X 0.00125
2 *140:1 0.0025
3 *140:2 0.0025
4 *140:3 0.0025
5 *141:A 0.00125
*RES
1 *139:X *140:1 0.25
2 *140:1 *140:2 0.25
3 *140:2 *140:3 0.25
4 *140:3 *141:A 0.25
*END

*D_NET *142 0.01
*CONN
*I *141:X O *D sg13g2_buf_8
*CAP
1 *141:X 0.01
*END

*D_NET *145 0.01
*CONN
*I *144:X O *D sg13g2_buf_8
*I *146:A I
*CAP
1 *144:X 0.00125
2 *145:1 0.0025
3 *145:2 0.0025
4 *145:3 0.0025
5 *146:A 0.00125
*RES
1 *144:X *145:1 0.25
2 *145:1 *145:2 0.25
3 *145:2 *145:3 0.25
4 *145:3 *146:A 0.25
*END

*D_NET *147 0.01
*CONN
*I *146:X O *D sg13g2_buf_8
*CAP
1 *146:X 0.01
*END

*D_NET *150 0.01
*CONN
*I *149:X O *D sg13g2_buf_8
*I *151:A I
*CAP
1 *149:X 0.00125
2 *150:1 0.0025
3 *150:2 0.0025
4 *150:3 0.0025
5 *151:A 0.00125
*RES
1 *149:X *150:1 0.25
2 *150:1 *150:2 0.25
3 *150:2 *150:3 0.25
4 *150:3 *151:A 0.25
*END

*D_NET *152 0.01
*CONN
*I *151:X O *D sg13g2_buf_8
*CAP
1 *151:X 0.01
*END

*D_NET *155 0.02
*CONN
*I *154:Y O *D sg13g2_inv_4
*I *156:A I
*CAP
1 *154:Y 0.0025
2 *155:1 0.005
3 *155:2 0.005
4 *155:3 0.005
5 *156:A 0.0025
*RES
1 *154:Y *155:1 12.5
2 *155:1 *155:2 12.5
3 *155:2 *155:3 12.5
4 *155:3 *156:A 12.5
*END

*D_NET *157 0.01
*CONN
*I *156:Y O *D sg13g2_inv_4
*CAP
1 *156:Y 0.01
*END

*D_NET *160 0.02
*CONN
*I *159:Y O *D sg13g2_inv_4
*I *161:A I
*CAP
1 *159:Y 0.0025
2 *160:1 0.005
3 *160:2 0.005
4 *160:3 0.005
5 *161:A 0.0025
*RES
1 *159:Y *160:1 12.5
2 *160:1 *160:2 12.5
3 *160:2 *160:3 12.5
4 *160:3 *161:A 12.5
*END

*D_NET *162 0.01
*CONN
*I *161:Y O *D sg13g2_inv_4
*CAP
1 *161:Y 0.01
*END

*D_NET *165 0.02
*CONN
*I *164:Y O *D sg13g2_inv_4
*I *166:A I
*CAP
1 *164:Y 0.0025
2 *165:1 0.005
3 *165:2 0.005
4 *165:3 0.005
5 *166:A 0.0025
*RES
1 *164:Y *165:1 12.5
2 *165:1 *165:2 12.5
3 *165:2 *165:3 12.5
4 *165:3 *166:A 12.5
*END

*D_NET *167 0.01
*CONN
*I *166:Y O *D sg13g2_inv_4
*CAP
1 *166:Y 0.01
*END

*D_NET *170 0.02
*CONN
*I *169:Y O *D sg13g2_inv_4
*I *171:A I
*CAP
1 *169:Y 0.0025
2 *170:1 0.005
3 *170:2 0.005
4 *170:3 0.005
5 *171:A 0.0025
*RES
1 *169:Y *170:1 12.5
2 *170:1 *170:2 12.5
3 *170:2 *170:3 12.5
4 *170:3 *171:A 12.5
*END

*D_NET *172 0.01
*CONN
*I *171:Y O *D sg13g2_inv_4
*CAP
1 *171:Y 0.01
*END

*D_NET *175 0.02
*CONN
*I *174:X O *D sg13g2_buf_8
*I *176:A I
*CAP
1 *174:X 0.0025
2 *175:1 0.005
3 *175:2 0.005
4 *175:3 0.005
5 *176:A 0.0025
*RES
1 *174:X *175:1 12.5
2 *175:1 *175:2 12.5
3 *175:2 *175:3 12.5
4 *175:3 *176:A 12.5
*END

*D_NET *177 0.01
*CONN
*I *176:X O *D sg13g2_buf_8
*CAP
1 *176:X 0.01
*END

*D_NET *180 0.02
*CONN
*I *179:X O *D sg13g2_buf_8
*I *181:A I
*CAP
1 *179:X 0.0025
2 *180:1 0.005
3 *180:2 0.005
4 *180:3 0.005
5 *181:A 0.0025
*RES
1 *179:X *180:1 12.5
2 *180:1 *180:2 12.5
3 *180:2 *180:3 12.5
4 *180:3 *181:A 12.5
*END

*D_NET *182 0.01
*CONN
*I *181:X O *D sg13g2_buf_8
*CAP
1 *181:X 0.01
*END

*D_NET *185 0.02
*CONN
*I *184:X O *D sg13g2_buf_8
*I *186:A I
*CAP
1 *184:X 0.0025
2 *185:1 0.005
3 *185:2 0.005
4 *185:3 0.005
5 *186:A 0.0025
*RES
1 *184:X *185:1 12.5
2 *185:1 *185:2 12.5
3 *185:2 *185:3 12.5
4 *185:3 *186:A 12.5
*END

*D_NET *187 0.01
*CONN
*I *186:X O *D sg13g2_buf_8
*CAP
1 *186:X 0.01
*END

*D_NET *190 0.02
*CONN
*I *189:X O *D sg13g2_buf_8
*I *191:A I
*CAP
1 *189:X 0.0025
2 *190:1 0.005
3 *190:2 0.005
4 *190:3 0.005
5 *191:A 0.0025
*RES
1 *189:X *190:1 12.5
2 *190:1 *190:2 12.5
3 *190:2 *190:3 12.5
4 *190:3 *191:A 12.5
*END

*D_NET *192 0.01
*CONN
*I *191:X O *D sg13g2_buf_8
*CAP
1 *191:X 0.01
*END

*D_NET *195 0.2
*CONN
*I *194:Y O *D sg13g2_inv_4
*I *196:A I
*I *198:A I
*I *200:A I
*CAP
1 *194:Y 0.005
2 *196:A 0.01
3 *195:2 0.01
4 *195:3 0.01
5 *195:4 0.01
6 *198:A 0.01
7 *195:6 0.01
8 *195:7 0.01
9 *195:8 0.01
10 *195:9 0.01
11 *195:10 0.01
12 *195:11 0.01
13 *195:12 0.01
14 *195:13 0.01
15 *195:14 0.01
16 *195:15 0.01
17 *195:16 0.01
18 *195:17 0.01
19 *195:18 0.01
20 *195:19 0.01
21 *200:A 0.005
*RES
1 *194:Y *196:A 72.5
2 *196:A *195:2 72.5
3 *195:2 *195:3 72.5
4 *195:3 *195:4 72.5
5 *195:4 *198:A 72.5
6 *198:A *195:6 72.5
7 *195:6 *195:7 72.5
8 *195:7 *195:8 72.5
9 *195:8 *195:9 72.5
10 *195:9 *195:10 72.5
11 *195:10 *195:11 72.5
12 *195:11 *195:12 72.5
13 *195:12 *195:13 72.5
14 *195:13 *195:14 72.5
15 *195:14 *195:15 72.5
16 *195:15 *195:16 72.5
17 *195:16 *195:17 72.5
18 *195:17 *195:18 72.5
19 *195:18 *195:19 72.5
20 *195:19 *200:A 72.5
*END

*D_NET *197 0.01
*CONN
*I *196:Y O *D sg13g2_inv_4
*CAP
1 *196:Y 0.01
*END

*D_NET *199 0.01
*CONN
*I *198:Y O *D sg13g2_inv_4
*CAP
1 *198:Y 0.01
*END

*D_NET *201 0.01
*CONN
*I *200:Y O *D sg13g2_inv_4
*CAP
1 *200:Y 0.01
*END

*D_NET *204 0.2
*CONN
*I *203:Y O *D sg13g2_inv_4
*I *205:A I
*I *207:A I
*I *209:A I
*CAP
1 *203:Y 0.005
2 *205:A 0.01
3 *204:2 0.01
4 *204:3 0.01
5 *204:4 0.01
6 *207:A 0.01
7 *204:6 0.01
8 *204:7 0.01
9 *204:8 0.01
10 *204:9 0.01
11 *204:10 0.01
12 *204:11 0.01
13 *204:12 0.01
14 *204:13 0.01
15 *204:14 0.01
16 *204:15 0.01
17 *204:16 0.01
18 *204:17 0.01
19 *204:18 0.01
20 *204:19 0.01
21 *209:A 0.005
*RES
1 *203:Y *205:A 72.5
2 *205:A *204:2 72.5
3 *204:2 *204:3 72.5
4 *204:3 *204:4 72.5
5 *204:4 *207:A 72.5
6 *207:A *204:6 72.5
7 *204:6 *204:7 72.5
8 *204:7 *204:8 72.5
9 *204:8 *204:9 72.5
10 *204:9 *204:10 72.5
11 *204:10 *204:11 72.5
12 *204:11 *204:12 72.5
13 *204:12 *204:13 72.5
14 *204:13 *204:14 72.5
15 *204:14 *204:15 72.5
16 *204:15 *204:16 72.5
17 *204:16 *204:17 72.5
18 *204:17 *204:18 72.5
19 *204:18 *204:19 72.5
20 *204:19 *209:A 72.5
*END

*D_NET *206 0.01
*CONN
*I *205:Y O *D sg13g2_inv_4
*CAP
1 *205:Y 0.01
*END

*D_NET *208 0.01
*CONN
*I *207:Y O *D sg13g2_inv_4
*CAP
1 *207:Y 0.01
*END

*D_NET *210 0.01
*CONN
*I *209:Y O *D sg13g2_inv_4
*CAP
1 *209:Y 0.01
*END

*D_NET *213 0.2
*CONN
*I *212:Y O *D sg13g2_inv_4
*I *214:A I
*I *216:A I
*I *218:A I
*CAP
1 *212:Y 0.005
2 *214:A 0.01
3 *213:2 0.01
4 *213:3 0.01
5 *213:4 0.01
6 *216:A 0.01
7 *213:6 0.01
8 *213:7 0.01
9 *213:8 0.01
10 *213:9 0.01
11 *213:10 0.01
12 *213:11 0.01
13 *213:12 0.01
14 *213:13 0.01
15 *213:14 0.01
16 *213:15 0.01
17 *213:16 0.01
18 *213:17 0.01
19 *213:18 0.01
20 *213:19 0.01
21 *218:A 0.005
*RES
1 *212:Y *214:A 72.5
2 *214:A *213:2 72.5
3 *213:2 *213:3 72.5
4 *213:3 *213:4 72.5
5 *213:4 *216:A 72.5
6 *216:A *213:6 72.5
7 *213:6 *213:7 72.5
8 *213:7 *213:8 72.5
9 *213:8 *213:9 72.5
10 *213:9 *213:10 72.5
11 *213:10 *213:11 72.5
12 *213:11 *213:12 72.5
13 *213:12 *213:13 72.5
14 *213:13 *213:14 72.5
15 *213:14 *213:15 72.5
16 *213:15 *213:16 72.5
17 *213:16 *213:17 72.5
18 *213:17 *213:18 72.5
19 *213:18 *213:19 72.5
20 *213:19 *218:A 72.5
*END

*D_NET *215 0.01
*CONN
*I *214:Y O *D sg13g2_inv_4
*CAP
1 *214:Y 0.01
*END

*D_NET *217 0.01
*CONN
*I *216:Y O *D sg13g2_inv_4
*CAP
1 *216:Y 0.01
*END

*D_NET *219 0.01
*CONN
*I *218:Y O *D sg13g2_inv_4
*CAP
1 *218:Y 0.01
*END

*D_NET *222 0.2
*CONN
*I *221:X O *D sg13g2_buf_8
*I *223:A I
*I *225:A I
*I *227:A I
*CAP
1 *221:X 0.005
2 *223:A 0.01
3 *222:2 0.01
4 *222:3 0.01
5 *222:4 0.01
6 *225:A 0.01
7 *222:6 0.01
8 *222:7 0.01
9 *222:8 0.01
10 *222:9 0.01
11 *222:10 0.01
12 *222:11 0.01
13 *222:12 0.01
14 *222:13 0.01
15 *222:14 0.01
16 *222:15 0.01
17 *222:16 0.01
18 *222:17 0.01
19 *222:18 0.01
20 *222:19 0.01
21 *227:A 0.005
*RES
1 *221:X *223:A 72.5
2 *223:A *222:2 72.5
3 *222:2 *222:3 72.5
4 *222:3 *222:4 72.5
5 *222:4 *225:A 72.5
6 *225:A *222:6 72.5
7 *222:6 *222:7 72.5
8 *222:7 *222:8 72.5
9 *222:8 *222:9 72.5
10 *222:9 *222:10 72.5
11 *222:10 *222:11 72.5
12 *222:11 *222:12 72.5
13 *222:12 *222:13 72.5
14 *222:13 *222:14 72.5
15 *222:14 *222:15 72.5
16 *222:15 *222:16 72.5
17 *222:16 *222:17 72.5
18 *222:17 *222:18 72.5
19 *222:18 *222:19 72.5
20 *222:19 *227:A 72.5
*END

*D_NET *224 0.01
*CONN
*I *223:X O *D sg13g2_buf_8
*CAP
1 *223:X 0.01
*END

*D_NET *226 0.01
*CONN
*I *225:X O *D sg13g2_buf_8
*CAP
1 *225:X 0.01
*END

*D_NET *228 0.01
*CONN
*I *227:X O *D sg13g2_buf_8
*CAP
1 *227:X 0.01
*END

*D_NET *231 0.2
*CONN
*I *230:X O *D sg13g2_buf_8
*I *232:A I
*I *234:A I
*I *236:A I
*CAP
1 *230:X 0.005
2 *232:A 0.01
3 *231:2 0.01
4 *231:3 0.01
5 *231:4 0.01
6 *234:A 0.01
7 *231:6 0.01
8 *231:7 0.01
9 *231:8 0.01
10 *231:9 0.01
11 *231:10 0.01
12 *231:11 0.01
13 *231:12 0.01
14 *231:13 0.01
15 *231:14 0.01
16 *231:15 0.01
17 *231:16 0.01
18 *231:17 0.01
19 *231:18 0.01
20 *231:19 0.01
21 *236:A 0.005
*RES
1 *230:X *232:A 72.5
2 *232:A *231:2 72.5
3 *231:2 *231:3 72.5
4 *231:3 *231:4 72.5
5 *231:4 *234:A 72.5
6 *234:A *231:6 72.5
7 *231:6 *231:7 72.5
8 *231:7 *231:8 72.5
9 *231:8 *231:9 72.5
10 *231:9 *231:10 72.5
11 *231:10 *231:11 72.5
12 *231:11 *231:12 72.5
13 *231:12 *231:13 72.5
14 *231:13 *231:14 72.5
15 *231:14 *231:15 72.5
16 *231:15 *231:16 72.5
17 *231:16 *231:17 72.5
18 *231:17 *231:18 72.5
19 *231:18 *231:19 72.5
20 *231:19 *236:A 72.5
*END

*D_NET *233 0.01
*CONN
*I *232:X O *D sg13g2_buf_8
*CAP
1 *232:X 0.01
*END

*D_NET *235 0.01
*CONN
*I *234:X O *D sg13g2_buf_8
*CAP
1 *234:X 0.01
*END

*D_NET *237 0.01
*CONN
*I *236:X O *D sg13g2_buf_8
*CAP
1 *236:X 0.01
*END

*D_NET *240 0.2
*CONN
*I *239:X O *D sg13g2_buf_8
*I *241:A I
*I *243:A I
*I *245:A I
*CAP
1 *239:X 0.005
2 *241:A 0.01
3 *240:2 0.01
4 *240:3 0.01
5 *240:4 0.01
6 *243:A 0.01
7 *240:6 0.01
8 *240:7 0.01
9 *240:8 0.01
10 *240:9 0.01
11 *240:10 0.01
12 *240:11 0.01
13 *240:12 0.01
14 *240:13 0.01
15 *240:14 0.01
16 *240:15 0.01
17 *240:16 0.01
18 *240:17 0.01
19 *240:18 0.01
20 *240:19 0.01
21 *245:A 0.005
*RES
1 *239:X *241:A 72.5
2 *241:A *240:2 72.5
3 *240:2 *240:3 72.5
4 *240:3 *240:4 72.5
5 *240:4 *243:A 72.5
6 *243:A *240:6 72.5
7 *240:6 *240:7 72.5
8 *240:7 *240:8 72.5
9 *240:8 *240:9 72.5
10 *240:9 *240:10 72.5
11 *240:10 *240:11 72.5
12 *240:11 *240:12 72.5
13 *240:12 *240:13 72.5
14 *240:13 *240:14 72.5
15 *240:14 *240:15 72.5
16 *240:15 *240:16 72.5
17 *240:16 *240:17 72.5
18 *240:17 *240:18 72.5
19 *240:18 *240:19 72.5
20 *240:19 *245:A 72.5
*END

*D_NET *242 0.01
*CONN
*I *241:X O *D sg13g2_buf_8
*CAP
1 *241:X 0.01
*END

*D_NET *244 0.01
*CONN
*I *243:X O *D sg13g2_buf_8
*CAP
1 *243:X 0.01
*END

*D_NET *246 0.01
*CONN
*I *245:X O *D sg13g2_buf_8
*CAP
1 *245:X 0.01
*END
