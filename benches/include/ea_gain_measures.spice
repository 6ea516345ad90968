* gain from FB to OUT at 1 kHz, and where it falls to unity
.control
save v(out) v(fb)
ac dec 20 1 100meg
let gain = db(v(out)/v(fb))
meas ac gain_db find gain at=1k
meas ac ugf_hz when gain=0 fall=1
.endc
