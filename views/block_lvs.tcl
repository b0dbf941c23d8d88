# netgen LVS of the extracted final block against write_verilog -include_pwr_gnd + kit spice +
# ixslice schematics. Env: LAYOUT (extracted spice), TOP, PWRV (verilog with power), SCH (list of
# .sch.spice), KIT (kit sc_hd spice), SETUP (netgen setup), OUT (report).
set c1 [readnet spice $env(LAYOUT)]
set c2 [readnet spice $env(KIT)]
foreach f $env(SCH) { readnet spice $f $c2 }
readnet verilog $env(PWRV) $c2
lvs "$c1 $env(TOP)" "$c2 $env(TOP)" $env(SETUP) $env(OUT)
