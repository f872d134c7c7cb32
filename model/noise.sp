noise: input branch at Ith,high with the sensor model, n0 at the fold

* ---------------------------------------------------------------------------
* noise.sp   input-referred noise of the input branch
* ---------------------------------------------------------------------------

* The bench that runs this deck includes the kit header and the cell, and
* sets vdd, fold and sensor (the sensor current at Ith,high, from the model).
* KLU must stay off, because it breaks .noise. The analysis stops three
* decades above the input pole. It starts at 1 Hz, so flicker noise slower
* than about a second counts as offset and is left out.

vsup    vdd   0     {vdd}
isens   iin   0     dc {sensor} ac 1
rsens   iin   0     10G
csens   iin   0     10p
vcopy   n0    0     {fold}

xin     vdd iin n0   in_mirror

.control
noise v(iin) isens dec 20 1 1meg
setplot noise1
wrdata noise.dat onoise_spectrum inoise_spectrum
.endc

.end
