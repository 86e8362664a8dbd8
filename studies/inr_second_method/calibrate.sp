density of a trnoise current into one ohm
.param na=1m step=20p
inoise 0 load dc 0 trnoise({na} {step} 0 0)
rload load 0 1
.control
tran 10p 2u 0 10p
linearize v(load)
write calibrate.raw
.endc
.end
