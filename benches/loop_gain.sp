* loop_gain: T, the loop gain of the Y-to-X follower of cell ofcc, at 1 kHz

* ofcc_t.spice is the schematic netlist with the X buffer's inverting input cut from X
* (`xbx Y xfb X ...`, Lfb X xfb 1G and Cfb xfb VSS 1, made by make loop-gain). The input
* follows X at DC, so the operating point is the closed loop's, and is held from a few
* uHz up, so abs(Vx/Vy) is the follower's open-loop gain with the W-X loop and the app
* bench's loads in place (RF = rf from W to X, 1 kOhm from X to mid-rail).
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 27
.param vdd=1.08

.include ofcc.param
.include ofcc_t.spice

Vdd vdd 0 {vdd}
Vmid vmid 0 {vdd/2}
Vy y vmid dc 0 ac 1
xdut y x wo zp zn 0 vdd 0 ofcc
Vw wo w 0
Rf w x {rf}
Rx x vmid 1k
Vzp zp vmid 0
Vzn zn vmid 0

.control
set num_threads=1
op
let vx_dc = v(x)
let vy_dc = v(y)
if abs(vx_dc - vy_dc) gt 0.01
  echo "loop_gain: X is not at Y in the operating point (X - Y = $&vx_dc - $&vy_dc): no figure"
  quit 1
end
ac dec 10 1 100meg
let t = v(x) / v(y)
meas ac t_1k_db find vdb(x) at=1k
meas ac t_1_db find vdb(x) at=1
meas ac f_unity when vdb(x)=0 fall=1
let phase_deg = 180 / pi * cph(t)
meas ac t_1k_deg find phase_deg at=1k
if t_1k_db > 0
  echo "t_1k_db = $&t_1k_db"
  echo "t_1k_deg = $&t_1k_deg"
  echo "t_1hz_db = $&t_1_db"
  echo "f_unity_hz = $&f_unity"
else
  echo "loop_gain: no loop gain at 1 kHz: no figure"
  quit 1
end
quit 0
.endc
.end
