* cal_trip: offset code at which a DQ receiver in calibration trips, nine first stages on VDDR

* cal_corner.inc: corner header, cells, the slice's parents and the channel
* cal_levels.inc: the logic high level as logic_high, for the search below
.include cal_corner.inc
.include cal_levels.inc

* A plain Newton start never converges on this circuit and only costs iterations, so the
* operating points start from gmin stepping at once.
.options rshunt=1e12 noopiter

* supplies
vrx vdd_rx 0 {vdd}
vpad vdd_pad 0 {vdd}

* reference through the source impedance of a resistive reference
vref_src vref_src 0 0.6
rvref vref_src vref 2k
ibias vdd_rx ibias 10u

* static controls from the logic
vhigh ctl_high 0 {vdd}
vlow ctl_low 0 0

* measured receiver's offset code, set by the search
vosv5 osv5 0 {vdd}
vosv4 osv4 0 0
vosv3 osv3 0 0
vosv2 osv2 0 0
vosv1 osv1 0 0
vosv0 osv0 0 0

* VDDR loop, one per byte
xreg vref vcal ibias vddr nbias pbias ctl_high vdd_rx 0 rx_vddr

* measured receiver in calibration, its driver at oe low, and the other seven bits at mid code
* on one instance with m=7, as in the transient
xtxd ctl_low ctl_low dq_near vdd_rx 0 tx_driver
xchd nba_near dq_near nbc_near x_pad dq_far x_pad vdd_pad 0 interposer3
xrxv dq_far vcal ctl_high osv5 osv4 osv3 osv2 osv1 osv0 nbias pbias vddr rxp rxn vdd_rx 0 rx_afe
xpx x_pad vdd_pad 0 interposer_pad m=5
xrxx x_pad vcal ctl_high ctl_high ctl_low ctl_low ctl_low ctl_low ctl_low nbias pbias vddr xrxp xrxn
+ vdd_rx 0 rx_afe m=7

* strobe receiver in mission mode at mid code, its pad held low by the driver
rdqs dqs_far 0 40
xps dqs_far vdd_pad 0 interposer_pad
xrxs dqs_far vcal ctl_low ctl_high ctl_low ctl_low ctl_low ctl_low ctl_low nbias pbias vddr
+ srxp srxn vdd_rx 0 rx_afe

* Binary search over the signed step s of the offset code (os5 high and magnitude s for s >= 0,
* os5 low and magnitude -s below). The output reads one while the threshold lies below vref, so
* the search closes on the lowest step that reads zero. Every operating point is printed as a
* probe line. A last operating point at two steps below the trip is printed whole after a start
* line, for the transient's node sets.
.control
let low = -32
let high = 32
let searching = 1
while searching
  if high - low > 1
    let probe = floor((low + high) / 2)
  else
    let searching = 0
    let probe = high - 2
    if probe lt -31
      let probe = -31
    end
  end
  let magnitude = abs(probe)
  let level5 = logic_high * (probe ge 0)
  let level4 = logic_high * (floor(magnitude / 16) - 2 * floor(magnitude / 32))
  let level3 = logic_high * (floor(magnitude / 8) - 2 * floor(magnitude / 16))
  let level2 = logic_high * (floor(magnitude / 4) - 2 * floor(magnitude / 8))
  let level1 = logic_high * (floor(magnitude / 2) - 2 * floor(magnitude / 4))
  let level0 = logic_high * (magnitude - 2 * floor(magnitude / 2))
  alter vosv5 dc = $&level5
  alter vosv4 dc = $&level4
  alter vosv3 dc = $&level3
  alter vosv2 dc = $&level2
  alter vosv1 dc = $&level1
  alter vosv0 dc = $&level0
  op
  if searching
    let decision = v(rxp) - v(rxn)
    let vddr_trip = v(vddr)
    let vref_trip = v(vref)
    echo "probe $&probe $&decision $&vddr_trip $&vref_trip"
    if decision gt 0
      let low = probe
    else
      let high = probe
    end
  else
    echo "start $&probe"
    print all
  end
end
.endc
.end
