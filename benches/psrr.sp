Akeno rejection from the analog supply and from its ground
.include ../cells/akeno_core.spice
.include supplies_pads.inc
.include select_ch0.inc
.include phase.inc
.param vp0=1.0 vp1=1.7 vp2=0.7 vp3=1.4 acvdd=1 acp0=0

* pads, load and core supply stay on the board ground while AVSS carries the ripple
vavss avss 0 dc 0 ac 0
xcore pad0 pad1 pad2 pad3 out ibias s0 s1 s2 s3 pdb ph avdd avss dvdd akeno_core

.control
set wr_singlescale
set wr_vecnames
op
ac dec 20 1k 10meg
meas ac gain_10k_db find vdb(out) at=10k
meas ac gain_1m_db find vdb(out) at=1meg
let psrr_10k = -gain_10k_db
let psrr_1m = -gain_1m_db
echo psrr_10k_db = $&psrr_10k
echo psrr_1m_db = $&psrr_1m
let avdd_rejection_db = -vdb(out)
wrdata psrr_avdd.txt avdd_rejection_db

alter vavdd acmag = 0
alter vavss acmag = 1
ac dec 20 1k 10meg
meas ac avss_10k_db find vdb(out) at=10k
meas ac avss_1m_db find vdb(out) at=1meg
let psrr_avss_10k = -avss_10k_db
let psrr_avss_1m = -avss_1m_db
echo psrr_avss_10k_db = $&psrr_avss_10k
echo psrr_avss_1m_db = $&psrr_avss_1m
let avss_rejection_db = -vdb(out)
wrdata psrr_avss.txt avss_rejection_db

* closed-loop response from pad 0, measured at the pad so the source's 1 kohm and 2 pF stay out
alter vavss acmag = 0
alter vsrc0 acmag = 1
ac dec 20 1k 100meg
let response_db = db(v(out)/v(pad0))
let response_deg = 180/pi*cph(v(out)/v(pad0))
wrdata response.txt response_db response_deg

* rejection at 10 kHz against the source resistance on pad 0; the pair's well capacitance from VIN
* to AVDD puts the source into the ripple path, so the largest source that keeps 45 dB is printed
alter vsrc0 acmag = 0
alter vavdd acmag = 1
setplot const
let held_kohm = 0
let last_db = 0
let last_kohm = 1
foreach kohm 10 20 40 80 160
  alter rsrc0 = {$kohm * 1000}
  ac lin 1 10k 10k
  let rejection = -vdb(out)
  if $kohm = 10
    echo psrr_10k_rs10k_db = $&rejection
  end
  if rejection ge 45
    let const.held_kohm = $kohm
  end
  if rejection lt 45 and const.last_db ge 45
    let const.held_kohm = exp(ln(const.last_kohm) + ln($kohm / const.last_kohm) * (const.last_db - 45) / (const.last_db - rejection))
  end
  let const.last_db = rejection
  let const.last_kohm = $kohm
end
echo rs_45db_kohm = $&const.held_kohm
.endc
.end
