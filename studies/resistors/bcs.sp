* VGA resistors at res_bcs and 27 C
.lib cornerRES.lib res_bcs
.temp 27
.include sizes.inc
.include report.inc
.end
