term_zeros_tb: termination power with the transmitter held at zeros
.include $ROOT/channel/trace.sp

vcore vdd 0 {vdd}
vtx vddq_tx 0 {vddq}
vterm vddq_term 0 {vddq}
vquiet vddq_nb 0 {vddq}
vodt odt_src 0 {vdd}
rodt odt_src odt 1k
vdata src 0 0
rdata src in {40*res_scale}

xpre in pu_n pd vdd 0 tx_predriver
xdrv pu_n pd txpad vddq_tx 0 pod_driver
ctx txpad 0 {180f*cap_scale}
xline an txpad bn af rxpad bf 0 dq_trace3
crx rxpad 0 {180f*cap_scale}
xterm rxpad odt vddq_term 0 rx_term

* quiet neighbours
ran an vddq_nb 40
rbn bn vddq_nb 40
raf af vddq_nb 40
rbf bf vddq_nb 40

.control
op
let term_power_mw = -v(vddq_term) * i(vterm) * 1e3
let term_current_ma = -i(vterm) * 1e3
let tx_pad_v = v(txpad)
let rx_pad_v = v(rxpad)
echo "term_power_mw = $&term_power_mw"
echo "term_current_ma = $&term_current_ma"
echo "tx_pad_v = $&tx_pad_v"
echo "rx_pad_v = $&rx_pad_v"
.endc
.end
