rc step and ac response of 1 kOhm into 1 pF
V1 in 0 DC 1 AC 1
R1 in out 1k
C1 out 0 1p IC=0
.tran 5p 5n 0 5p uic
.ac dec 5 1meg 10g
.end
