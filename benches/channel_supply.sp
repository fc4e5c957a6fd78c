channel_supply : avdd rising with dvdd present or held at 0
* ******************************************************************************
* channel_supply.sp : avdd current of the channel as avdd powers up
* ******************************************************************************
.param dvdd_level = 0
.param t_rise     = 1u
.param t_stop     = 2u
.param t_step     = 1n

* ------------------------------------------------------------------ supplies
* avdd rises from 0 over t_rise. dvdd is either held at 0 or present from the
* start, and the logic's output bridges swing to the same level.
VAVDD  avdd 0 pwl(0 0 {t_rise} {vdd})
VDVDD  dvdd 0 {dvdd_level}
.param dvdd = {dvdd_level}

* ------------------------------------------------------------------ logic inputs
* No clock runs, and every dvdd-level input is low through its source
* resistance, as it would be from an unpowered or reset driver.
.model low_input adc_bridge(in_low=0.5 in_high=0.6 rise_delay=10p fall_delay=10p)
ACLK   [clk_level] [clk] low_input
RCLK   clk_level 0 200
RRST   rst_n  0 200
REN    en     0 200
RSMP   sample 0 200
RTRIM0 trim0  0 1k
RTRIM1 trim1  0 1k
RTRIM2 trim2  0 1k
RTRIM3 trim3  0 1k

* ------------------------------------------------------------------ analog inputs
* vramp0 and the cell inputs come up with avdd.
VRAMP0 vramp0_src 0 pwl(0 0 {t_rise} 0.41)
RRAMP0 vramp0_src vramp0 1k
VIN    vin_src 0 pwl(0 0 {t_rise} 1.0)
RIN0   vin_src vin0  1k
RIN1   vin_src vin1  1k
RIN2   vin_src vin2  1k
RIN3   vin_src vin3  1k
RIN4   vin_src vin4  1k
RIN5   vin_src vin5  1k
RIN6   vin_src vin6  1k
RIN7   vin_src vin7  1k
RIN8   vin_src vin8  1k
RIN9   vin_src vin9  1k
RIN10  vin_src vin10 1k
RIN11  vin_src vin11 1k
RIN12  vin_src vin12 1k
RIN13  vin_src vin13 1k
RIN14  vin_src vin14 1k
RIN15  vin_src vin15 1k

* ------------------------------------------------------------------ channel
XDUT avdd dvdd 0 clk rst_n en sample trim0 trim1 trim2 trim3 vramp0
+ vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 vin8 vin9 vin10 vin11 vin12 vin13 vin14 vin15
+ eoc f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ c0b0 c0b1 c0b2 c0b3 c0b4 c0b5 c0b6 c0b7
+ c1b0 c1b1 c1b2 c1b3 c1b4 c1b5 c1b6 c1b7
+ c2b0 c2b1 c2b2 c2b3 c2b4 c2b5 c2b6 c2b7
+ c3b0 c3b1 c3b2 c3b3 c3b4 c3b5 c3b6 c3b7
+ c4b0 c4b1 c4b2 c4b3 c4b4 c4b5 c4b6 c4b7
+ c5b0 c5b1 c5b2 c5b3 c5b4 c5b5 c5b6 c5b7
+ c6b0 c6b1 c6b2 c6b3 c6b4 c6b5 c6b6 c6b7
+ c7b0 c7b1 c7b2 c7b3 c7b4 c7b5 c7b6 c7b7
+ c8b0 c8b1 c8b2 c8b3 c8b4 c8b5 c8b6 c8b7
+ c9b0 c9b1 c9b2 c9b3 c9b4 c9b5 c9b6 c9b7
+ c10b0 c10b1 c10b2 c10b3 c10b4 c10b5 c10b6 c10b7
+ c11b0 c11b1 c11b2 c11b3 c11b4 c11b5 c11b6 c11b7
+ c12b0 c12b1 c12b2 c12b3 c12b4 c12b5 c12b6 c12b7
+ c13b0 c13b1 c13b2 c13b3 c13b4 c13b5 c13b6 c13b7
+ c14b0 c14b1 c14b2 c14b3 c14b4 c14b5 c14b6 c14b7
+ c15b0 c15b1 c15b2 c15b3 c15b4 c15b5 c15b6 c15b7
+ corvid_ramp

.tran {t_step} {t_stop}
.save i(VAVDD) v(avdd) v(xdut.pwr) v(xdut.pwr_b) v(xdut.rst) v(xdut.smp) v(xdut.xlpwr.absent)

.control
set num_threads=1
run

* ------------------------------------------------------------------ settled current and states
* The current is averaged over the last fifth of the run.
let t_end   = time[length(time)-1]
let t_from  = 0.8*t_end
meas tran vana    find v(avdd) at=$&t_end
meas tran supply  avg  i(VAVDD) from=$&t_from to=$&t_end
meas tran peak    min  i(VAVDD) from=0 to=$&t_end
meas tran pwr     find v(xdut.pwr)   at=$&t_end
meas tran pwr_b   find v(xdut.pwr_b) at=$&t_end
meas tran rst     find v(xdut.rst)   at=$&t_end
meas tran smp     find v(xdut.smp)   at=$&t_end
meas tran absent  find v(xdut.xlpwr.absent) at=$&t_end
let idle_ua = -supply*1e6
let peak_ua = -peak*1e6
echo "avdd_v = $&vana"
echo "idle_ua = $&idle_ua"
echo "peak_ua = $&peak_ua"
echo "pwr_v = $&pwr"
echo "pwr_b_v = $&pwr_b"
echo "rst_v = $&rst"
echo "smp_v = $&smp"
echo "absent_v = $&absent"
.endc
.end
