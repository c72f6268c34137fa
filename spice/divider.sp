* Output feedback divider
.subckt divider VOUT FB FBH VSS

* rhigh string, 1 MOhm
XR1 VOUT FB VSS rhigh w=1u l=41.03u b=11      ; 0.7479 of the string
XR2 FB FBH VSS rhigh w=1u l=18.23u            ; 0.0271 of the string, LO 0.83% below the reference
XR3 FBH VSS VSS rhigh w=1u l=37.111u b=3      ; 0.2250 of the string
XC1 VOUT FB cap_cmim w=10.3u l=10.3u     ; speed-up, cancels the lag that the comparator inputs give FB on a ramp, smaller since their wells sit on the tail
.ends divider
