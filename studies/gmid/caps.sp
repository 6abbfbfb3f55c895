* gate and drain capacitance of the gm/ID devices against an AC run
.lib cornerMOSlv.lib mos_tt
.temp 27

* NMOS, one copy driven at the gate and one at the drain
VGA ga 0 dc 0.7 ac 1
VDA da 0 dc 0.6
XNA da ga 0 0 sg13_lv_nmos w=10u l=0.13u ng=4
VGB gb 0 dc 0.7
VDB db 0 dc 0.6 ac 1
XNB db gb 0 0 sg13_lv_nmos w=10u l=0.13u ng=4

* PMOS, source and n-well at the supply
VSUP sup 0 dc 1.2
VGC sup gc dc 0.7 ac 1
VDC sup dc dc 0.6
XPC dc gc sup sup sg13_lv_pmos w=10u l=0.13u ng=4
VGD sup gd dc 0.7
VDD sup dd dc 0.6 ac 1
XPD dd gd sup sup sg13_lv_pmos w=10u l=0.13u ng=4

.control
set num_threads=1
op
let n_gate = @n.xna.nsg13_lv_nmos[cgg] + @n.xna.nsg13_lv_nmos[cgsol] + @n.xna.nsg13_lv_nmos[cgdol]
let n_cgg = @n.xna.nsg13_lv_nmos[cgg]
let n_miller = @n.xna.nsg13_lv_nmos[cgd] + @n.xna.nsg13_lv_nmos[cgdol]
let n_drain = @n.xna.nsg13_lv_nmos[cdd] + @n.xna.nsg13_lv_nmos[cgdol] + @n.xna.nsg13_lv_nmos[cjd]
let p_gate = @n.xpc.nsg13_lv_pmos[cgg] + @n.xpc.nsg13_lv_pmos[cgsol] + @n.xpc.nsg13_lv_pmos[cgdol]
let p_cgg = @n.xpc.nsg13_lv_pmos[cgg]
let p_miller = @n.xpc.nsg13_lv_pmos[cgd] + @n.xpc.nsg13_lv_pmos[cgdol]
let p_drain = @n.xpc.nsg13_lv_pmos[cdd] + @n.xpc.nsg13_lv_pmos[cgdol] + @n.xpc.nsg13_lv_pmos[cjd]
echo "model nmos cgg_f $&n_cgg gate_f $&n_gate cgd_f $&n_miller drain_f $&n_drain"
echo "model pmos cgg_f $&p_cgg gate_f $&p_gate cgd_f $&p_miller drain_f $&p_drain"

* Take each capacitance as the imaginary source current over 2 pi f. The PMOS
* sources point from the supply, so their currents change sign.
ac lin 1 100meg 100meg
let omega = 2*pi*100e6
let n_gate_ac = -imag(i(vga))/omega
let n_miller_ac = imag(i(vgb))/omega
let n_drain_ac = -imag(i(vdb))/omega
let p_gate_ac = -imag(i(vgc))/omega
let p_miller_ac = imag(i(vgd))/omega
let p_drain_ac = -imag(i(vdd))/omega
echo "ac nmos gate_f $&n_gate_ac cgd_f $&n_miller_ac drain_f $&n_drain_ac"
echo "ac pmos gate_f $&p_gate_ac cgd_f $&p_miller_ac drain_f $&p_drain_ac"
destroy all

* Step the NMOS gate to see what the drain sum leaves out
foreach vgs 0 0.4 0.7 1.0
  alter VGB dc = $vgs
  op
  let sum = @n.xnb.nsg13_lv_nmos[cdd] + @n.xnb.nsg13_lv_nmos[cgdol] + @n.xnb.nsg13_lv_nmos[cjd]
  let drain_a = @n.xnb.nsg13_lv_nmos[ids]
  set s_sum = "$&sum"
  set s_drain = "$&drain_a"
  ac lin 1 100meg 100meg
  let rest = -imag(i(vdb))/(2*pi*100e6) - $s_sum
  echo "drain_rest vgs $vgs id_a $s_drain model_f $s_sum rest_f $&rest"
  destroy all
end
.endc
.end
