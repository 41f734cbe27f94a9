* int2's outputs loaded as in the modulator, for the benches of int2 alone: both comparators
* held in reset with their v1 inputs on the deck's node v1, and the estimated wire to them
xcmpi vdd vss vss v1 v1 v2ip v2in bi comparator
xcmpq vdd vss vss v1 v1 v2qp v2qn bq comparator
cbi bi 0 80f
cbq bq 0 80f
cwip v2ip 0 50f
cwin v2in 0 50f
cwqp v2qp 0 50f
cwqn v2qn 0 50f
