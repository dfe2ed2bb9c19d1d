* board supplies reach the die through 1 nH and 0.5 ohm each, ground included
vavdd avdd_board 0 {vdd}
vdvdd dvdd_board 0 {dvdd}
lavdd avdd_board avdd_wire 1n
ravdd avdd_wire avdd 0.5
ldvdd dvdd_board dvdd_wire 1n
rdvdd dvdd_wire dvdd 0.5
lavss avss avss_wire 1n
ravss avss_wire 0 0.5

* decoupling on the die at the macro's supply pins
cdeca avdd avss 100p
cdecd dvdd avss 100p

* sensors through 1 kohm and 2 pF on the board's ground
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
.param vp0=0.7 vp1=1.7 vp2=1.0 vp3=1.4

* load and bias reference on the die's ground; the 100 Mohm is the reference's output resistance,
* which the operating point needs at fs and -40 C (doc/failures.rst)
cload out avss 4p
ib avss ibias 10u
rib ibias avss 100meg
