* VGA resistors at res_wcs and 27 C
.lib cornerRES.lib res_wcs
.temp 27
.include sizes.inc
.include report.inc
.end
