current into a held output
ipush 0 vout dc 5u
vhold vout 0 1.0
.control
tran 10p 40n
write run.raw i(vhold)
.endc
.end
