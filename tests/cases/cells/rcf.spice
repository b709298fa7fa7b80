* rcf: first-order RC low-pass, a test cell (cap_cmim and rppd).
* Ports: IN OUT VSS.
.subckt rcf IN OUT VSS
XR1 IN OUT sub! rppd w=0.5u l=10u m=1 b=0               ; about 5.2 kohm
XC1 OUT VSS cap_cmim w=12.9u l=12.9u m=1                ; about 0.25 pF, tau ~1.3 ns
.ends rcf
