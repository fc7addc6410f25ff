* a device, two floating conductors coupled to each other, and a ground tie on each
.subckt cell a b vss
X0 a b vss rppd l=0.9u w=1u b=0
C0 a f1 2f
C1 b f1 2f
C2 f1 vss 4f
C3 a b 1f
C4 f2 f1 1f
C5 f2 a 3f
C6 a b 0.5f
Rfloat0 f1 0 1e15
Rfloat1 f2 0 1e15
.ends cell
