Known 13.5 GHz sine for the raw reader
vout out 0 sin(0 0.5 13.5g)
rout out 0 1k
.control
set filetype=binary
tran 1p 10n 0 1p
write sine.raw v(out)
.endc
.end
