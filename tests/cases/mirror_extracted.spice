* Extracted mirror, typed for the wire load tests
.subckt discrat_mirror VDDA VSS VBP VBN OUT
Cw0 OUT VSS 4f
Cw1 VBP VSS 2.5f
Cw2 OUT mirror 1f
.ends
