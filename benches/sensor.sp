* pressure sensor with its leakage, series resistance and pad
.subckt sensor pin vss c=5p leak=1G series=1k
rseries pin plate {series}
csensor plate vss {c}
rleak plate vss {leak}
cpad pin vss 0.3p
.ends
