* Beta multiplier bias
.subckt bias VIN VSS BIASN BIASP

* mirror
XP1 BIASP BIASP VIN VIN sg13_hv_pmos w=6u l=2u    ; unit PMOS, diode at 5 uA
XP2 BIASN BIASP VIN VIN sg13_hv_pmos w=6u l=2u    ; unit PMOS, feeds the NMOS diode

* core
XN1 BIASN BIASN VSS VSS sg13_hv_nmos w=2u l=2u    ; unit NMOS, diode at 5 uA
XN2 BIASP BIASN SRC VSS sg13_hv_nmos w=2u l=2u    ; one of four, K = 4
XN3 BIASP BIASN SRC VSS sg13_hv_nmos w=2u l=2u    ; one of four, K = 4
XN4 BIASP BIASN SRC VSS sg13_hv_nmos w=2u l=2u    ; one of four, K = 4
XN5 BIASP BIASN SRC VSS sg13_hv_nmos w=2u l=2u    ; one of four, K = 4

* Use rppd here because rhigh alone would move the current by x0.4 to x3 over corners.
XR1 SRC VSS VSS rppd w=0.5u l=56u                 ; 5 uA at tt

* start-up
XP3 KICK VSS VIN VIN sg13_hv_pmos w=0.5u l=50u    ; weak pull-up, well below 1 uA
XN6 KICK BIASN VSS VSS sg13_hv_nmos w=2u l=2u     ; unit NMOS, holds KICK low once running
XN7 VIN KICK BIASN VSS sg13_hv_nmos w=0.5u l=1u   ; lifts BIASN while KICK is high
.ends bias
