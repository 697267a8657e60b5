Klastep ota_dc: OTA differential DC gain at the output common mode, gain at +-0.6 V, power, reset drive
* The ota from bias (10 uA into ibias). Equivalent CM loop: cmc = vbcm + outcm - vcm, the
* switched-capacitor CMFB's rest condition (a behavioural source in the bench only), so the output
* common mode shows how well vbcm matches the OTA's balance. DC differential feedback through a
* 1 GH inductor (closed at DC, open above a few Hz): the outputs sit at vcm + vdtarget/2 and
* -vdtarget/2, and the AC gain is read at 10 Hz, far below the OTA's dominant pole (kHz) and far
* above the feedback corner.
* vbcm enters the CM source clamped to 0.1-0.5 V (it sits at 0.21-0.36 V): vbcm is the output of
* the replica loop in bias, and an unclamped copy lets the Newton iterations drag the OTA's cmc
* through that loop's excursions (the operating point then fails in the larger decks).
* gain_db: at vdtarget = 0. gain_swing_db: the lower of the gains at vdtarget = +0.6 and -0.6 V.
* power_mw: the OTA's own supply current (bias on its own source) times vdd, at the DC point.
* vocm_err_mv: output common mode minus vcm with that CM loop.
* rst_drive_ua: a second ota (XR, on its own supply) with rst high, its outputs shorted by 2 kOhm
* (an integrator's output short in reset) and 0.1 V differential at its inputs: the differential
* current it pushes into the short, which the reset must keep small (R3-2). rst_off_drive_ua: the
* same ota with rst low, the drive that the reset input removes.
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
Iref vddb ibias 10u
Xbias ibias vbp vbn vbcm vcmi vddb vss bias
XO inp inn outp outn cmc vss vbp vbn vdd vss ota
Vac vac 0 dc 0 ac 1
Vtgt vtgt 0 dc 0
* differential DC servo: error = target - (outp - outn), through the inductor
Eerr err 0 vol='v(vtgt) - (v(outp) - v(outn))'
Lfb err fb 1e9
Rfb fb 0 1
Einp inp 0 vol='v(vcmi) + 0.5*v(vac) + 0.5*v(fb)'
Einn inn 0 vol='v(vcmi) - 0.5*v(vac) - 0.5*v(fb)'
Ecm cmc 0 vol='min(max(v(vbcm), 0.1), 0.5) + 0.5*(v(outp) + v(outn)) - {vcm}'
Vddr vddr 0 {vdd}
Vrst rst 0 {vdd}
XR rinp rinn routp routn rcmc rst vbp vbn vddr vss ota
Rsh routp routn 2k
Erinp rinp 0 vol='v(vcmi) + 0.05'
Erinn rinn 0 vol='v(vcmi) - 0.05'
Ercm rcmc 0 vol='min(max(v(vbcm), 0.1), 0.5) + 0.5*(v(routp) + v(routn)) - {vcm}'
.save v(outp) v(outn) v(vdd) v(vcm) i(Vdd) v(routp) v(routn)

.control
op
let pw = -i(Vdd)*v(vdd)*1e3
let rdrv = (v(routp) - v(routn))/2e3*1e6
set rdrv = "$&rdrv"
let ve = (0.5*(v(outp)+v(outn)) - v(vcm))*1e3
set pw = "$&pw"
set ve = "$&ve"
ac lin 1 10 10
let g0 = db(v(outp) - v(outn))
set g0 = "$&g0"
alter vtgt dc=0.6
op
let vdp = v(outp) - v(outn)
set vdp = "$&vdp"
ac lin 1 10 10
let gp = db(v(outp) - v(outn))
set gp = "$&gp"
alter vtgt dc=-0.6
op
let vdn = v(outp) - v(outn)
set vdn = "$&vdn"
ac lin 1 10 10
let gn = db(v(outp) - v(outn))
set gn = "$&gn"
* the reset check's ota with rst low
alter vrst dc=0
alter vtgt dc=0
op
let rdrvoff = (v(routp) - v(routn))/2e3*1e6
set rdrvoff = "$&rdrvoff"
let gain_db = $g0
let power_mw = $pw
let vocm_err_mv = $ve
let gain_swing_db = min($gp, $gn)
let vd_hi = $vdp
let vd_lo = $vdn
* the servo must have put the outputs at +-0.6 V, or the swing figure means nothing
if abs(vd_hi - 0.6) > 0.01 or abs(vd_lo + 0.6) > 0.01
  echo ERROR: the outputs did not reach +-0.6 V differential
  let gain_swing_db = unknown_vector_stops_the_run
end
let rst_drive_ua = $rdrv
let rst_off_drive_ua = $rdrvoff
print gain_db gain_swing_db power_mw vocm_err_mv rst_drive_ua rst_off_drive_ua
.endc
.end
