*SPEF "IEEE 1481-1998"
*DESIGN "top"
*DATE "Thu Jan  1 00:00:00 1970"
*VENDOR "hopdelay"
*PROGRAM "hopdelay cases"
*VERSION "1"
*DESIGN_FLOW "EXTERNAL_LOADS" "NAME_SCOPE LOCAL"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

// names
*NAME_MAP
*1 mid
*2 u1
*3 u2

*PORTS
in I
out O

*D_NET *1 30.5
*CONN
*I *2:Y O *D inv_a
*I *3:A I *C 10.0 20.0 *L 3
*CAP
1 *1:1 10
2 *2:Y 5
3 *1:1 out:1 0.5
4 *3:A 15
*RES
1 *2:Y *1:1 2
2 *1:1 *3:A 0.5
*END

*D_NET out 1.5
*CONN
*P out O
*I *3:X O
*CAP
1 out 1.0
2 out:1 *1:1 0.5
*END
