* fluxtally macro

* The controller runs as compiled RTL in d_cosim. Its vectors list bit N-1 first, so the
* input vector is (cmp en rst_n clk) and the output vector (code[7:0] drdy clk_core first pd_n).
.subckt fluxtally avdd avss dvdd dvss vin vref vcm ibias clk rst_n en
+ code7 code6 code5 code4 code3 code2 code1 code0 drdy

* decision strap
xcore avdd avss vin vref vcm ibias core_pd_n core_first core_clk core_cmp core_dec core_dec ft_core

* receive the pins and the decision
xbuf_clk clk dvss dvss dvdd dvdd clk_buf sky130_fd_sc_hd__buf_2
xbuf_rst rst_n dvss dvss dvdd dvdd rst_n_buf sky130_fd_sc_hd__buf_2
xbuf_en en dvss dvss dvdd dvdd en_buf sky130_fd_sc_hd__buf_2
xbuf_cmp core_cmp dvss dvss dvdd dvdd cmp_buf sky130_fd_sc_hd__buf_2
arx [cmp_buf en_buf rst_n_buf clk_buf] [d_cmp d_en d_rst_n d_clk] ft_receiver

* controller
actl [d_cmp d_en d_rst_n d_clk]
+ [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_drdy d_clk_core d_first d_pd_n]
+ ft_controller_rtl

* drive the core and the pins
atx [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_drdy d_clk_core d_first d_pd_n]
+ [a_code7 a_code6 a_code5 a_code4 a_code3 a_code2 a_code1 a_code0 a_drdy a_clk_core a_first a_pd_n]
+ ft_driver
xbuf_pd a_pd_n dvss dvss dvdd dvdd core_pd_n sky130_fd_sc_hd__buf_2
xbuf_first a_first dvss dvss dvdd dvdd core_first sky130_fd_sc_hd__buf_2
xbuf_core_clk a_clk_core dvss dvss dvdd dvdd core_clk sky130_fd_sc_hd__buf_4
xbuf_drdy a_drdy dvss dvss dvdd dvdd drdy sky130_fd_sc_hd__buf_2
xbuf_code7 a_code7 dvss dvss dvdd dvdd code7 sky130_fd_sc_hd__buf_2
xbuf_code6 a_code6 dvss dvss dvdd dvdd code6 sky130_fd_sc_hd__buf_2
xbuf_code5 a_code5 dvss dvss dvdd dvdd code5 sky130_fd_sc_hd__buf_2
xbuf_code4 a_code4 dvss dvss dvdd dvdd code4 sky130_fd_sc_hd__buf_2
xbuf_code3 a_code3 dvss dvss dvdd dvdd code3 sky130_fd_sc_hd__buf_2
xbuf_code2 a_code2 dvss dvss dvdd dvdd code2 sky130_fd_sc_hd__buf_2
xbuf_code1 a_code1 dvss dvss dvdd dvdd code1 sky130_fd_sc_hd__buf_2
xbuf_code0 a_code0 dvss dvss dvdd dvdd code0 sky130_fd_sc_hd__buf_2

* Bridge delays are set to a few ps because the buffers above give the real edges.
.model ft_receiver adc_bridge in_low={0.5*dvdd} in_high={0.5*dvdd} rise_delay=5p fall_delay=5p
.model ft_driver dac_bridge out_low=0 out_high={dvdd} t_rise=50p t_fall=50p
.model ft_controller_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/ft_controller"]

.ends fluxtally
