* pulse into an RC, for the wrdata reader test
V1 a 0 pulse(0 0.7 10p 10p 10p 90p 200p)
R1 a b 1k
C1 b 0 10f
.control
set numdgt=10
tran 10p 400p
wrdata wrdata_rc.txt v(a) v(b)
.endc
.end
