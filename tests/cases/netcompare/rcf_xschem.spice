.subckt rcf IN OUT VSS
*.PININFO IN:B OUT:B VSS:B
XR1 IN OUT sub! rppd w=0.5u l=10u m=1 b=0
XC1 OUT VSS cap_cmim w=12.9u l=12.9u m=1
.ends
