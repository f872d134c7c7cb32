mirror: in_mirror copy current and input voltage against diode current, n0 at the fold

* ---------------------------------------------------------------------------
* mirror.sp   input mirror ratio at the fold
* ---------------------------------------------------------------------------

* The bench that runs this deck includes the kit header and the cell, and
* sets vdd and fold (the n0 voltage at the flip, from the fold deck).

vsup    vdd   0     {vdd}
idiode  iin   0     1n
vcopy   n0    0     {fold}

xin     vdd iin n0   in_mirror

.control
dc idiode 0.5n 6n 0.05n
wrdata mirror.dat v(iin) i(vcopy)
.endc

.end
