* Divider at its operating point, writes no record
V1 top 0 1
R1 top mid 1k
R2 mid 0 1k
.op
.end
