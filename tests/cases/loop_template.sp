loop template
.include ../spice/inductor.spice
.param corner_index=0 input_dbfs=-6
let isink = @n.xdut.xcore.xswitch.xm29.nsg13_lv_nmos[ids] + @n.xdut.xcore.xswitch.xm30.nsg13_lv_nmos[ids]
.end
