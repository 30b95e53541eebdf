*SPEF "IEEE 1481-1998"
*DESIGN "hand"
*DATE ""
*VENDOR "hopdelay"
*PROGRAM ""
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
in I

*D_NET mid 52.8
*CONN
*I driver:Y O *D inv_a
*I receiver:A I
*CAP
1 driver:Y 52.8
// 1 mOhm puts the receiver's pin on the net, and at 0 Ohm dmp_ceff_two_pole gives the pin no arrival
*RES
1 driver:Y receiver:A 0.001
*END
