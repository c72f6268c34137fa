* VDDL to VHI level shifter
.subckt level_shift IN INB OFF OUT OUTB VDDL VHI VSS

* enable from OFF
XEP EN OFF VDDL VDDL sg13_hv_pmos w=1u l=0.45u ng=1       $ off while OFF sits above VDDL, so no static current
XEN EN OFF VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1         $ minimum, EN only gates the tail

* input pair and tail
XNA A IN TAIL VSS sg13_hv_nmos w=12u l=0.45u ng=3         $ must overpower XPA at 1.1 V drive, ss_cold
XNB B INB TAIL VSS sg13_hv_nmos w=12u l=0.45u ng=3        $ must overpower XPB at 1.1 V drive, ss_cold
XT TAIL EN VSS VSS sg13_hv_nmos w=24u l=0.45u ng=6        $ twice the input width, keeps the stack drop small

* cross-coupled load
XPA A B VHI VHI sg13_hv_pmos w=2u l=0.45u ng=1            $ weak enough to lose against the input pair
XPB B A VHI VHI sg13_hv_pmos w=2u l=0.45u ng=1            $ weak enough to lose against the input pair

* forced off
XOFF B OFF VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1          $ flips the latch once the tail is off

* outputs
XOP OUT A VHI VHI sg13_hv_pmos w=2u l=0.45u ng=1          $ skewed low, so the slow rise of A is met early
XON OUT A VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1          $ skewed low, so the slow rise of A is met early
XOBP OUTB B VHI VHI sg13_hv_pmos w=2u l=0.45u ng=1        $ skewed low, so the slow rise of B is met early
XOBN OUTB B VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1        $ skewed low, so the slow rise of B is met early

.ends level_shift
