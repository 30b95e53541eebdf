* hopdelay stage @STAGE@ of @CELL@, arc @INPUT@ to @OUTPUT@, side state @STATE@: @STAGE_INPUT@ drives @STAGE_OUTPUT@
* flattened copy of the cell; the stage's input and output nodes are held by vin and vout, and its
* output current is positive out of the stage into vout
@MODELS@
.param vdd=@VDD@ v_in=0 v_out=0 v_next=0 v_start=0 v_end=0 v_in_end=0 t_in=1 t_in_end=2
.param t_push=@PUSH_START@ t_push_end=@PUSH_END@
@FLAT@
vdd vdd 0 {vdd}
vss vss 0 0
vin @IN_NODE@ 0 dc {v_in} ac 0 pwl(0 {v_in} {t_in} {v_in} {t_in_end} {v_in_end})
vout @OUT_NODE@ 0 dc {v_out} ac 1 pwl(0 {v_start} {t_push} {v_start} {t_push_end} {v_end})
@HOLDS@
.control
set num_threads=1
@ANALYSES@
.endc
.end
