* Three-port subcircuits for the pin-order check
.subckt three a b c
r1 a b 1k
r2 b c 1k
.ends three

.subckt three_swapped b a c
r1 a b 1k
r2 b c 1k
.ends three_swapped

.subckt four a b c d
.ends four

.subckt three_continued a
+ b c w=1
.ends three_continued

.subckt three_twice a b c
.ends three_twice
.subckt three_twice a b c
.ends three_twice

.subckt three_bare
.ends three_bare

.subckt three_garbled a b w=1 c
.ends three_garbled
