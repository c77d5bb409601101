thermal noise of the kit's poly resistors
.lib PDK/libs.tech/ngspice/models/cornerRES.lib res_typ
.temp 27
ihigh 0 high dc 0 ac 1
xhigh high 0 0 rhigh w=0.5u l=20u b=0
ippd  0 ppd dc 0 ac 1
xppd  ppd 0 0 rppd w=0.5u l=20u b=0
.control
set wr_singlescale
set wr_vecnames
noise v(high) ihigh dec 10 1meg 100meg
setplot noise1
wrdata high.txt onoise_spectrum inoise_spectrum
noise v(ppd) ippd dec 10 1meg 100meg
setplot noise3
wrdata ppd.txt onoise_spectrum inoise_spectrum
.endc
.end
