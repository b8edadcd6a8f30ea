* nitstay top level: core, power-on reset and trim ladder
.subckt nitstay VDD VSS VDDL VREF RSTB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
Xcore VDD VSS VREF VREF VPB INA INB EMIT REG core
Xpor VDD VSS VDDL VREF VPB REG RSTB SEL2 SEL3 SEL4 SEL5 RELEASE por
Xtrim VDD VSS VDDL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 INB EMIT SEL2 SEL3 SEL4 SEL5 RELEASE trim

* wire loads between the blocks, dropped when drawn
Cwire_vref VREF VSS 20f
Cwire_vpb VPB VSS 10f
Cwire_inb INB VSS 5f
Cwire_emit EMIT VSS 5f
Cwire_release RELEASE VSS 5f
.ends nitstay
