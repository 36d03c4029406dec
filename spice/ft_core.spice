* ft_core analog core

* dec_out and dec_in are joined by one strap at the macro level, so that the forced-decision
* benches drive the real core through dec_in.
.subckt ft_core avdd avss vin vref vcm ibias pd_n first clk cmp dec_out dec_in

* bias and integrator
xbias avdd avss ibias pd_n vbn vbnc vbp vbpc ft_bias
xota avdd avss vcm sum out vbn vbnc vbp vbpc pd_n ft_ota
xcaps csi cso chi cho sum out avss ft_caparray

* sampling and reference switches
xboot avdd avss vin csi phi1 phi1_b pd_n ft_bootstrap
xswitch avdd avss vref vcm sum out csi cso chi cho
+ s1e s1e_b s2e s2e_b sh2e sh2e_b sref sref_b sgnd shg shr shr_b srst srst_b ft_refswitch

* comparator and phase generator
xcomp avdd avss out vcm clkc pd_n dec_out ft_comparator
xphases avdd avss clk first dec_in pd_n phi1 phi1_b s1e s1e_b s2e s2e_b sh2e sh2e_b
+ sref sref_b sgnd shg shr shr_b srst srst_b clkc cmp ft_phases

.ends ft_core
