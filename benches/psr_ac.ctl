* ----------------------------------------------------------------------------
* psr_ac.ctl  AC analysis of the psr bench
* ----------------------------------------------------------------------------
* output current and its response to the rail
let idc = i(v.xl0.vs)
echo "vdd $&vdd_c" > @table@.par
echo "idc $&idc" >> @table@.par
ac dec 20 1k 10meg
let iout = i(v.xl0.vs)
wrdata @table@.txt iout
