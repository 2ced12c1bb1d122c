* loop_gain: T, the loop gain of the Y-to-X follower of cell ofcc, at 1 kHz, and its phase margin

* ofcc_t.spice is the schematic netlist with the X buffer's inverting input cut from X
* (`xbx Y xfb X ...`, Lfb X xfb 1G and Cfb xfb VSS 1, made by make loop-gain). The input
* follows X at DC, so the operating point is the closed loop's, and is held from a few
* uHz up, so abs(Vx/Vy) is the follower's open-loop gain with the W-X loop and the loads in
* place. Two set-ups: the app bench's (RF = rf from W to X, 1 kOhm from X to mid-rail) and
* the amplifier's first stage, where only R1 joins W to X. There W follows X through Cz and
* the W buffer, so R1 carries next to no current and X carries capacitance alone.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 27
.param vdd=1.08

.include ofcc.param
.include ofcc_t.spice

Vdd vdd 0 {vdd}
Vmid vmid 0 {vdd/2}

* app bench
Vy y vmid dc 0 ac 1
xdut y x wo zp zn 0 vdd 0 ofcc
Vw wo w 0
Rf w x {rf}
Rx x vmid 1k
Vzp zp vmid 0
Vzn zn vmid 0

* first stage of the amplifier, R1 as bench ia draws it
Vys ys vmid dc 0 ac 1
xstage ys xs ws zps zns 0 vdd 0 ofcc
XR1 ws xs 0 rppd w={w_ia_r1} l={l_ia_r1} m=1 b=0
Vzps zps vmid 0
Vzns zns vmid 0

.control
set num_threads=1
op
let vx_dc = v(x) - v(y)
let vxs_dc = v(xs) - v(ys)
if abs(vx_dc) gt 0.01 or abs(vxs_dc) gt 0.01
  echo "loop_gain: X is not at Y in the operating point (X - Y = $&vx_dc and $&vxs_dc V): no figure"
  quit 1
end
ac dec 20 1 1g
let t = v(x) / v(y)
let phase_deg = 180 / pi * cph(t)
meas ac t_1k_db find vdb(x) at=1k
meas ac t_1_db find vdb(x) at=1
meas ac t_1k_deg find phase_deg at=1k
meas ac f_unity when vdb(x)=0 fall=1
meas ac phase_unity find phase_deg at=f_unity
let ts = v(xs) / v(ys)
let phase_stage_deg = 180 / pi * cph(ts)
meas ac f_unity_stage when vdb(xs)=0 fall=1
meas ac phase_unity_stage find phase_stage_deg at=f_unity_stage
let pm_deg = 180 + phase_unity
let pm_stage_deg = 180 + phase_unity_stage
if t_1k_db > 0
  echo "t_1k_db = $&t_1k_db"
  echo "t_1k_deg = $&t_1k_deg"
  echo "t_1hz_db = $&t_1_db"
  echo "f_unity_hz = $&f_unity"
  echo "pm_deg = $&pm_deg"
  echo "f_unity_stage_hz = $&f_unity_stage"
  echo "pm_stage_deg = $&pm_stage_deg"
else
  echo "loop_gain: no loop gain at 1 kHz: no figure"
  quit 1
end
quit 0
.endc
.end
