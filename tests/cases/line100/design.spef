// written by hopdelay cases from tests/cases/line100.toml
*SPEF "IEEE 1481-1998"
*DESIGN "line100"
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
*1 in_inv4_0p1
*2 d_inv4_0p1
*3 w_inv4_0p1
*4 r_inv4_0p1_1
*5 o_inv4_0p1_1
*6 r_inv4_0p1_2
*7 o_inv4_0p1_2
*8 r_inv4_0p1_3
*9 o_inv4_0p1_3
*10 r_inv4_0p1_4
*11 o_inv4_0p1_4
*12 in_inv4_1
*13 d_inv4_1
*14 w_inv4_1
*15 r_inv4_1_1
*16 o_inv4_1_1
*17 r_inv4_1_2
*18 o_inv4_1_2
*19 r_inv4_1_3
*20 o_inv4_1_3
*21 r_inv4_1_4
*22 o_inv4_1_4
*23 in_buf8_0p1
*24 d_buf8_0p1
*25 w_buf8_0p1
*26 r_buf8_0p1_1
*27 o_buf8_0p1_1
*28 r_buf8_0p1_2
*29 o_buf8_0p1_2
*30 r_buf8_0p1_3
*31 o_buf8_0p1_3
*32 r_buf8_0p1_4
*33 o_buf8_0p1_4
*34 in_buf8_1
*35 d_buf8_1
*36 w_buf8_1
*37 r_buf8_1_1
*38 o_buf8_1_1
*39 r_buf8_1_2
*40 o_buf8_1_2
*41 r_buf8_1_3
*42 o_buf8_1_3
*43 r_buf8_1_4
*44 o_buf8_1_4

*PORTS
*1 I
*12 I
*23 I
*34 I

*D_NET *3 10
*CONN
*I *2:Y O *D sg13g2_inv_4
*I *4:A I
*I *6:A I
*I *8:A I
*I *10:A I
*CAP
1 *2:Y 0.25
2 *3:1 0.5
3 *3:2 0.5
4 *3:3 0.5
5 *3:4 0.5
6 *4:A 0.5
7 *3:6 0.5
8 *3:7 0.5
9 *3:8 0.5
10 *3:9 0.5
11 *6:A 0.5
12 *3:11 0.5
13 *3:12 0.5
14 *3:13 0.5
15 *3:14 0.5
16 *8:A 0.5
17 *3:16 0.5
18 *3:17 0.5
19 *3:18 0.5
20 *3:19 0.5
21 *10:A 0.25
*RES
1 *2:Y *3:1 5
2 *3:1 *3:2 5
3 *3:2 *3:3 5
4 *3:3 *3:4 5
5 *3:4 *4:A 5
6 *4:A *3:6 5
7 *3:6 *3:7 5
8 *3:7 *3:8 5
9 *3:8 *3:9 5
10 *3:9 *6:A 5
11 *6:A *3:11 5
12 *3:11 *3:12 5
13 *3:12 *3:13 5
14 *3:13 *3:14 5
15 *3:14 *8:A 5
16 *8:A *3:16 5
17 *3:16 *3:17 5
18 *3:17 *3:18 5
19 *3:18 *3:19 5
20 *3:19 *10:A 5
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

*D_NET *9 0.01
*CONN
*I *8:Y O *D sg13g2_inv_4
*CAP
1 *8:Y 0.01
*END

*D_NET *11 0.01
*CONN
*I *10:Y O *D sg13g2_inv_4
*CAP
1 *10:Y 0.01
*END

*D_NET *14 10
*CONN
*I *13:Y O *D sg13g2_inv_4
*I *15:A I
*I *17:A I
*I *19:A I
*I *21:A I
*CAP
1 *13:Y 0.25
2 *14:1 0.5
3 *14:2 0.5
4 *14:3 0.5
5 *14:4 0.5
6 *15:A 0.5
7 *14:6 0.5
8 *14:7 0.5
9 *14:8 0.5
10 *14:9 0.5
11 *17:A 0.5
12 *14:11 0.5
13 *14:12 0.5
14 *14:13 0.5
15 *14:14 0.5
16 *19:A 0.5
17 *14:16 0.5
18 *14:17 0.5
19 *14:18 0.5
20 *14:19 0.5
21 *21:A 0.25
*RES
1 *13:Y *14:1 5
2 *14:1 *14:2 5
3 *14:2 *14:3 5
4 *14:3 *14:4 5
5 *14:4 *15:A 5
6 *15:A *14:6 5
7 *14:6 *14:7 5
8 *14:7 *14:8 5
9 *14:8 *14:9 5
10 *14:9 *17:A 5
11 *17:A *14:11 5
12 *14:11 *14:12 5
13 *14:12 *14:13 5
14 *14:13 *14:14 5
15 *14:14 *19:A 5
16 *19:A *14:16 5
17 *14:16 *14:17 5
18 *14:17 *14:18 5
19 *14:18 *14:19 5
20 *14:19 *21:A 5
*END

*D_NET *16 0.01
*CONN
*I *15:Y O *D sg13g2_inv_4
*CAP
1 *15:Y 0.01
*END

*D_NET *18 0.01
*CONN
*I *17:Y O *D sg13g2_inv_4
*CAP
1 *17:Y 0.01
*END

*D_NET *20 0.01
*CONN
*I *19:Y O *D sg13g2_inv_4
*CAP
1 *19:Y 0.01
*END

*D_NET *22 0.01
*CONN
*I *21:Y O *D sg13g2_inv_4
*CAP
1 *21:Y 0.01
*END

*D_NET *25 10
*CONN
*I *24:X O *D sg13g2_buf_8
*I *26:A I
*I *28:A I
*I *30:A I
*I *32:A I
*CAP
1 *24:X 0.25
2 *25:1 0.5
3 *25:2 0.5
4 *25:3 0.5
5 *25:4 0.5
6 *26:A 0.5
7 *25:6 0.5
8 *25:7 0.5
9 *25:8 0.5
10 *25:9 0.5
11 *28:A 0.5
12 *25:11 0.5
13 *25:12 0.5
14 *25:13 0.5
15 *25:14 0.5
16 *30:A 0.5
17 *25:16 0.5
18 *25:17 0.5
19 *25:18 0.5
20 *25:19 0.5
21 *32:A 0.25
*RES
1 *24:X *25:1 5
2 *25:1 *25:2 5
3 *25:2 *25:3 5
4 *25:3 *25:4 5
5 *25:4 *26:A 5
6 *26:A *25:6 5
7 *25:6 *25:7 5
8 *25:7 *25:8 5
9 *25:8 *25:9 5
10 *25:9 *28:A 5
11 *28:A *25:11 5
12 *25:11 *25:12 5
13 *25:12 *25:13 5
14 *25:13 *25:14 5
15 *25:14 *30:A 5
16 *30:A *25:16 5
17 *25:16 *25:17 5
18 *25:17 *25:18 5
19 *25:18 *25:19 5
20 *25:19 *32:A 5
*END

*D_NET *27 0.01
*CONN
*I *26:X O *D sg13g2_buf_8
*CAP
1 *26:X 0.01
*END

*D_NET *29 0.01
*CONN
*I *28:X O *D sg13g2_buf_8
*CAP
1 *28:X 0.01
*END

*D_NET *31 0.01
*CONN
*I *30:X O *D sg13g2_buf_8
*CAP
1 *30:X 0.01
*END

*D_NET *33 0.01
*CONN
*I *32:X O *D sg13g2_buf_8
*CAP
1 *32:X 0.01
*END

*D_NET *36 10
*CONN
*I *35:X O *D sg13g2_buf_8
*I *37:A I
*I *39:A I
*I *41:A I
*I *43:A I
*CAP
1 *35:X 0.25
2 *36:1 0.5
3 *36:2 0.5
4 *36:3 0.5
5 *36:4 0.5
6 *37:A 0.5
7 *36:6 0.5
8 *36:7 0.5
9 *36:8 0.5
10 *36:9 0.5
11 *39:A 0.5
12 *36:11 0.5
13 *36:12 0.5
14 *36:13 0.5
15 *36:14 0.5
16 *41:A 0.5
17 *36:16 0.5
18 *36:17 0.5
19 *36:18 0.5
20 *36:19 0.5
21 *43:A 0.25
*RES
1 *35:X *36:1 5
2 *36:1 *36:2 5
3 *36:2 *36:3 5
4 *36:3 *36:4 5
5 *36:4 *37:A 5
6 *37:A *36:6 5
7 *36:6 *36:7 5
8 *36:7 *36:8 5
9 *36:8 *36:9 5
10 *36:9 *39:A 5
11 *39:A *36:11 5
12 *36:11 *36:12 5
13 *36:12 *36:13 5
14 *36:13 *36:14 5
15 *36:14 *41:A 5
16 *41:A *36:16 5
17 *36:16 *36:17 5
18 *36:17 *36:18 5
19 *36:18 *36:19 5
20 *36:19 *43:A 5
*END

*D_NET *38 0.01
*CONN
*I *37:X O *D sg13g2_buf_8
*CAP
1 *37:X 0.01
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

*D_NET *44 0.01
*CONN
*I *43:X O *D sg13g2_buf_8
*CAP
1 *43:X 0.01
*END
