* gain from FB to OUT at 1 kHz, and where it falls to unity
.control
save v(out) v(fb)
ac dec 20 1 100meg
let ratio = v(out)/v(fb)
let gain = db(ratio)
let inphase = real(ratio)
meas ac magnitude_db find gain at=1k
meas ac inphase_1k find inphase at=1k
meas ac ugf_hz when gain=0 fall=1

* An amplifier wired the wrong way round still has gain, so it gets no figure.
if inphase_1k > 0
  let gain_db = magnitude_db
  print gain_db
else
  echo "gain_db failed: no in-phase gain from FB to OUT at 1 kHz"
end
.endc
