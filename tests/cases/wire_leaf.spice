* known case: the leaf whose port P becomes net A of the macro
.subckt leaf P Q VSS
Cw0 P VSS 1.5f
Cw1 P Q 0.5f
.ends leaf
