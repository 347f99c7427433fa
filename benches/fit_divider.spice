Model fit: divider delay
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/cml2cmos.spice
.include ../cells/div23.spice
.include ../cells/dtc.spice
.param vdd=1.8
.param tclk=833.33p swing=0.35 stop=32n

* The script adds the multi-modulus divider, which is not a leaf cell.

vdd vdd 0 {vdd}

* div2-like source, each side swinging below vdd behind 1 kohm and 12 fF
vcp sp 0 pulse({vdd} {vdd-swing} 0 100p 100p {tclk/2-100p} {tclk})
vcn sn 0 pulse({vdd-swing} {vdd} 0 100p 100p {tclk/2-100p} {tclk})
rp sp inp 1k
rn sn inn 1k
cp inp 0 12f
cn inn 0 12f

* buffer, divider at modulus 12 and the converter as its load
xbuf inp inn clk clk_out vdd 0 cml2cmos
cload clk_out 0 100f
vp0 p0 0 0
vp1 p1 0 0
vp2 p2 0 {vdd}
xmmd clk p0 p1 p2 div vdd 0 mmd
* wire load
cdiv div 0 5f
vcode code 0 0
xdtc div fb code code code code code code code code code vdd 0 dtc
* wire load
cfb fb 0 10f

.options method=trap
.csparam stop={stop}

.control
set num_threads=1
set wr_singlescale
tran 15p $&stop
wrdata divider v(clk) v(div) v(xbuf.ap)
echo fit_divider: done
.endc
.end
