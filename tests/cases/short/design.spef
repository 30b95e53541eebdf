// written by hopdelay cases from tests/cases/short.toml
*SPEF "IEEE 1481-1998"
*DESIGN "short"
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
*6 in_inv4_1
*7 d_inv4_1
*8 w_inv4_1
*9 r_inv4_1_1
*10 o_inv4_1_1
*11 in_buf8_0p1
*12 d_buf8_0p1
*13 w_buf8_0p1
*14 r_buf8_0p1_1
*15 o_buf8_0p1_1
*16 in_buf8_1
*17 d_buf8_1
*18 w_buf8_1
*19 r_buf8_1_1
*20 o_buf8_1_1

*PORTS
*1 I
*6 I
*11 I
*16 I

*D_NET *3 0.3
*CONN
*I *2:Y O *D sg13g2_inv_4
*I *4:A I
*CAP
1 *2:Y 0.0075
2 *3:1 0.015
3 *3:2 0.015
4 *3:3 0.015
5 *3:4 0.015
6 *3:5 0.015
7 *3:6 0.015
8 *3:7 0.015
9 *3:8 0.015
10 *3:9 0.015
11 *3:10 0.015
12 *3:11 0.015
13 *3:12 0.015
14 *3:13 0.015
15 *3:14 0.015
16 *3:15 0.015
17 *3:16 0.015
18 *3:17 0.015
19 *3:18 0.015
20 *3:19 0.015
21 *4:A 0.0075
*RES
1 *2:Y *3:1 10
2 *3:1 *3:2 10
3 *3:2 *3:3 10
4 *3:3 *3:4 10
5 *3:4 *3:5 10
6 *3:5 *3:6 10
7 *3:6 *3:7 10
8 *3:7 *3:8 10
9 *3:8 *3:9 10
10 *3:9 *3:10 10
11 *3:10 *3:11 10
12 *3:11 *3:12 10
13 *3:12 *3:13 10
14 *3:13 *3:14 10
15 *3:14 *3:15 10
16 *3:15 *3:16 10
17 *3:16 *3:17 10
18 *3:17 *3:18 10
19 *3:18 *3:19 10
20 *3:19 *4:A 10
*END

*D_NET *5 0.01
*CONN
*I *4:Y O *D sg13g2_inv_4
*CAP
1 *4:Y 0.01
*END

*D_NET *8 0.3
*CONN
*I *7:Y O *D sg13g2_inv_4
*I *9:A I
*CAP
1 *7:Y 0.0075
2 *8:1 0.015
3 *8:2 0.015
4 *8:3 0.015
5 *8:4 0.015
6 *8:5 0.015
7 *8:6 0.015
8 *8:7 0.015
9 *8:8 0.015
10 *8:9 0.015
11 *8:10 0.015
12 *8:11 0.015
13 *8:12 0.015
14 *8:13 0.015
15 *8:14 0.015
16 *8:15 0.015
17 *8:16 0.015
18 *8:17 0.015
19 *8:18 0.015
20 *8:19 0.015
21 *9:A 0.0075
*RES
1 *7:Y *8:1 10
2 *8:1 *8:2 10
3 *8:2 *8:3 10
4 *8:3 *8:4 10
5 *8:4 *8:5 10
6 *8:5 *8:6 10
7 *8:6 *8:7 10
8 *8:7 *8:8 10
9 *8:8 *8:9 10
10 *8:9 *8:10 10
11 *8:10 *8:11 10
12 *8:11 *8:12 10
13 *8:12 *8:13 10
14 *8:13 *8:14 10
15 *8:14 *8:15 10
16 *8:15 *8:16 10
17 *8:16 *8:17 10
18 *8:17 *8:18 10
19 *8:18 *8:19 10
20 *8:19 *9:A 10
*END

*D_NET *10 0.01
*CONN
*I *9:Y O *D sg13g2_inv_4
*CAP
1 *9:Y 0.01
*END

*D_NET *13 0.3
*CONN
*I *12:X O *D sg13g2_buf_8
*I *14:A I
*CAP
1 *12:X 0.0075
2 *13:1 0.015
3 *13:2 0.015
4 *13:3 0.015
5 *13:4 0.015
6 *13:5 0.015
7 *13:6 0.015
8 *13:7 0.015
9 *13:8 0.015
10 *13:9 0.015
11 *13:10 0.015
12 *13:11 0.015
13 *13:12 0.015
14 *13:13 0.015
15 *13:14 0.015
16 *13:15 0.015
17 *13:16 0.015
18 *13:17 0.015
19 *13:18 0.015
20 *13:19 0.015
21 *14:A 0.0075
*RES
1 *12:X *13:1 10
2 *13:1 *13:2 10
3 *13:2 *13:3 10
4 *13:3 *13:4 10
5 *13:4 *13:5 10
6 *13:5 *13:6 10
7 *13:6 *13:7 10
8 *13:7 *13:8 10
9 *13:8 *13:9 10
10 *13:9 *13:10 10
11 *13:10 *13:11 10
12 *13:11 *13:12 10
13 *13:12 *13:13 10
14 *13:13 *13:14 10
15 *13:14 *13:15 10
16 *13:15 *13:16 10
17 *13:16 *13:17 10
18 *13:17 *13:18 10
19 *13:18 *13:19 10
20 *13:19 *14:A 10
*END

*D_NET *15 0.01
*CONN
*I *14:X O *D sg13g2_buf_8
*CAP
1 *14:X 0.01
*END

*D_NET *18 0.3
*CONN
*I *17:X O *D sg13g2_buf_8
*I *19:A I
*CAP
1 *17:X 0.0075
2 *18:1 0.015
3 *18:2 0.015
4 *18:3 0.015
5 *18:4 0.015
6 *18:5 0.015
7 *18:6 0.015
8 *18:7 0.015
9 *18:8 0.015
10 *18:9 0.015
11 *18:10 0.015
12 *18:11 0.015
13 *18:12 0.015
14 *18:13 0.015
15 *18:14 0.015
16 *18:15 0.015
17 *18:16 0.015
18 *18:17 0.015
19 *18:18 0.015
20 *18:19 0.015
21 *19:A 0.0075
*RES
1 *17:X *18:1 10
2 *18:1 *18:2 10
3 *18:2 *18:3 10
4 *18:3 *18:4 10
5 *18:4 *18:5 10
6 *18:5 *18:6 10
7 *18:6 *18:7 10
8 *18:7 *18:8 10
9 *18:8 *18:9 10
10 *18:9 *18:10 10
11 *18:10 *18:11 10
12 *18:11 *18:12 10
13 *18:12 *18:13 10
14 *18:13 *18:14 10
15 *18:14 *18:15 10
16 *18:15 *18:16 10
17 *18:16 *18:17 10
18 *18:17 *18:18 10
19 *18:18 *18:19 10
20 *18:19 *19:A 10
*END

*D_NET *20 0.01
*CONN
*I *19:X O *D sg13g2_buf_8
*CAP
1 *19:X 0.01
*END
