model: thermal noise of an rppd resistor against 4kTR
* R_SET's geometry, fed by a noiseless current

ifeed 0 top dc 1u ac 1
xresistor top 0 0 rppd w=0.5u l=58.4u b=9

.control
op
let resistance = v(top) / 1u
print resistance
noise v(top) ifeed lin 3 100 10k
setplot noise1
let density = onoise_spectrum[1]
print density
.endc
.end
