* coupled inductor pair, two pairs in a chain
.subckt xfmr p s
L1 p 0 2n
L2 s 0 3n
K1 L1 L2 0.6
Rs s 0 50
.ends xfmr

.subckt chain a out
xa a mid xfmr
Rc mid b 10
xb b out xfmr
.ends chain

vin in 0 pulse(0 1 20p 20p 20p 200p 1n)
Rsrc in a 25
x1 a out chain
.tran 1p 600p
