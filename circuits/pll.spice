* Impelo top level
.subckt pll vdd vss ref clk_adc div lock_ok s0 s1 s2 band0 band1 band2 icp0 icp1 stby pfd_en preset div_rst
xbias vdd vss icp_ref iamp_ref ivco_ref vmid bias
xpfd vdd vss ref div pfd_en up upb dn dnb lock_ok pfd
xcp vdd vss up upb dn dnb ref stby preset vmid icp_ref iamp_ref icp0 icp1 vctrl c1_top vref cp
xlpf vctrl c1_top vss lpf
xvco vdd vss vctrl band0 band1 band2 stby ivco_ref vco_out vco
xpresc vdd vss vco_out mc div_rst prescaled presc
xdivctl vdd vss prescaled s0 s1 s2 div_rst mc div divctl
xclkbuf vdd vss vco_out clk_adc clkbuf
.ends pll
