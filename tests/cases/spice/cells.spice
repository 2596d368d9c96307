.subckt divider top middle bottom
r1 top middle 3k
r2 middle bottom 1k
.ends divider
