* vga stage, one differential pair
.subckt stage inp inn outp outn sp sn vdd
XRLP vdd outp 0 rppd w=2u l=2.28u
XRLN vdd outn 0 rppd w=2u l=2.28u
XMP outn inp sp 0 sg13_lv_nmos w=22u l=0.13u ng=10
XMN outp inn sn 0 sg13_lv_nmos w=22u l=0.13u ng=10
* degeneration, 10 ohm a side, ideal
RS sp sn 20
.ends stage
