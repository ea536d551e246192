* ==============================================================================
* tian_toy.sp              double injection on a known transconductor loop
* ==============================================================================

* loop: node a drives the break, node b receives it
G1     a      0      c     0     1m
RO     a      0      1meg
CO     a      0      1p
RIN    b      0      100k
RBC    b      c      10k
CC     c      0      1p

* injection
VINJ   b      a      dc 0  ac 0
IINJ   0      b      dc 0  ac 0

.control
set filetype=ascii
alter @vinj[acmag]=1
ac dec 20 1k 10g
write toy_v.raw v(b) i(vinj)
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 20 1k 10g
write toy_i.raw v(b) i(vinj)
.endc

.end
