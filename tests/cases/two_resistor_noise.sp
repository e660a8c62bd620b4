two-resistor network at 290 K: series 50 ohm and shunt 100 ohm behind a 50 ohm source
* With the source noiseless, the series resistor's share of F - 1 is 1 and the shunt's is 2.
.options sparse
.temp 16.85
Vsrc src 0 dc 0 ac 1
Rs src in 50 noisy=0
Rseries in out 50
Rshunt out 0 100
.control
noise v(out) Vsrc lin 2 2e9 4.2e9 1
setplot noise1
set filetype=ascii
write budget.raw
.endc
.end
