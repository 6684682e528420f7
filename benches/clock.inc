* ==============================================================================
* clock.inc      bench clock at 2 fLO through a kit inverter
* ==============================================================================
* A smooth source squared up by the inverter gives CLK2X a real driver. The
* source has no breakpoints, where a pulse source would restart the time
* step at every edge. The bench supply keeps its current out of the macro's
* VDD.

Vbench   vddb     0        {vdd}
Bclksrc  clk_src  0        V = {vdd/2}*(1 + tanh(4*sin(6.283185307*2*{flo}*time)))
XMBn     clk2x    clk_src  0        0     sg13_lv_nmos w=4u l=0.13u ng=2
XMBp     clk2x    clk_src  vddb     vddb  sg13_lv_pmos w=8u l=0.13u ng=4
