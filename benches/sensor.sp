* pressure sensor with its leakage, series resistance and pad
.subckt sensor pin vss c=5p
rseries pin plate 1k
csensor plate vss {c}
rleak plate vss 1G
cpad pin vss 0.3p
.ends
