.control
save v(tp) v(tn)
tran 5p 31n 0 5p
let tank = v(tp) - v(tn)
meas tran kick_max max tank from=1n to=6n
meas tran kick_min min tank from=1n to=6n
meas tran early_max max tank from=6n to=11n
meas tran early_min min tank from=6n to=11n
meas tran late_max max tank from=26n to=31n
meas tran late_min min tank from=26n to=31n
let kick_mv = 500 * (kick_max - kick_min)
let decay_db = 20 * log10((early_max - early_min) / (late_max - late_min))
echo "kick_mv = $&kick_mv"
echo "decay_db = $&decay_db"
.endc
