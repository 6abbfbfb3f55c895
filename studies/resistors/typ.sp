* VGA resistors at res_typ and 27 C
.lib cornerRES.lib res_typ
.temp 27
.include sizes.inc
.include report.inc
.end
