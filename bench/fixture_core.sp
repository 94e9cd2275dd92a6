* pohsib_core bench fixture

* the core's own configuration lists pohsib_core alone, so the enable inverter comes from
* its schematic and the two instances of the macro are written out here
.include ../ip/bias_enable.sp

* battery with its source resistance
Rbat vbat vdd 0.5
Vipin vdd vdd_ip 0

Xenable vdd_ip 0 en enb bias_enable
Xcore vdd_ip 0 en enb range oesnk0 oesnk1 oesnk2 oesnk3 oesrc0 oesrc1
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 snk0 snk1 snk2 snk3 src0 src1 pohsib_core

.include board.sp
