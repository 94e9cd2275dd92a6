* pohsib

.subckt pohsib VDD VSS EN RANGE OESNK0 OESNK1 OESNK2 OESNK3 OESRC0 OESRC1
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 SNK0 SNK1 SNK2 SNK3 SRC0 SRC1
Xenable VDD VSS EN ENB bias_enable
Xcore VDD VSS EN ENB RANGE OESNK0 OESNK1 OESNK2 OESNK3 OESRC0 OESRC1
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 SNK0 SNK1 SNK2 SNK3 SRC0 SRC1 pohsib_core
.ends pohsib
