* bias current, pads through 1 kohm and 2 pF, 4 pF load
* the 10 uA reference with 100 Mohm of output resistance; an ideal source left the operating point
* unsolved at fs and -40 C (doc/failures.rst)
ib 0 ibias 10u
rib ibias 0 100meg
vsrc0 src0 0 {vp0}
vsrc1 src1 0 {vp1}
vsrc2 src2 0 {vp2}
vsrc3 src3 0 {vp3}
rsrc0 src0 pad0 1k
rsrc1 src1 pad1 1k
rsrc2 src2 pad2 1k
rsrc3 src3 pad3 1k
cpad0 pad0 0 2p
cpad1 pad1 0 2p
cpad2 pad2 0 2p
cpad3 pad3 0 2p
cload out 0 4p
