comparator kickback onto floating top plates over one decision cycle
.param dv=1m period=10u release_time=3u reset_delay=0.3u plate=5.8p
.csparam plate_ff={plate * 1e15}

* SUPPLIES AND CONTROLS
vdd vdd 0 {vdd}
vss vss 0 0
* The tail stays off for the first 2 us, as while the converter idles, so decision 1 is the first after it comes on.
vidle idle 0 pwl(0 {vdd} 2u {vdd} 2.02u 0)
* Each release strobe ends the reset of every copy and clears its timer.
vrelease release 0 pulse(0 {vdd} {release_time} 20n 20n 100n {period})

* RESETS
* Each copy is put back in reset reset_delay after its own decision, as clock_gen will do, and held there until the
* next release. Its timer charges at 1 V per reset_delay from the moment either output falls through half the supply,
* keeps charging once past 10 mV, which latches the decision, and settles at 1.5 V. The reset crosses half the supply
* as the timer passes 1 V, with a 20 ns edge. Every timer starts full, so every copy starts in reset.
ctimer031pos timer_031_pos vss 1p
ctimer031neg timer_031_neg vss 1p
ctimer045pos timer_045_pos vss 1p
ctimer045neg timer_045_neg vss 1p

btimer031pos vss timer_031_pos i = v(release) > {vdd / 2} ? -1m * v(timer_031_pos) : (min(v(outp_031_pos), v(outn_031_pos)) < {vdd / 2} || v(timer_031_pos) > 0.01 ? {1p / reset_delay} * max(0, min(1, (1.5 - v(timer_031_pos)) / 0.1)) : 0)
btimer031neg vss timer_031_neg i = v(release) > {vdd / 2} ? -1m * v(timer_031_neg) : (min(v(outp_031_neg), v(outn_031_neg)) < {vdd / 2} || v(timer_031_neg) > 0.01 ? {1p / reset_delay} * max(0, min(1, (1.5 - v(timer_031_neg)) / 0.1)) : 0)
btimer045pos vss timer_045_pos i = v(release) > {vdd / 2} ? -1m * v(timer_045_pos) : (min(v(outp_045_pos), v(outn_045_pos)) < {vdd / 2} || v(timer_045_pos) > 0.01 ? {1p / reset_delay} * max(0, min(1, (1.5 - v(timer_045_pos)) / 0.1)) : 0)
btimer045neg vss timer_045_neg i = v(release) > {vdd / 2} ? -1m * v(timer_045_neg) : (min(v(outp_045_neg), v(outn_045_neg)) < {vdd / 2} || v(timer_045_neg) > 0.01 ? {1p / reset_delay} * max(0, min(1, (1.5 - v(timer_045_neg)) / 0.1)) : 0)

breset031pos reset_031_pos vss v = {vdd} * (1 - v(release) / {vdd}) * max(0, min(1, (v(timer_031_pos) - 1) * {reset_delay / 20n} + 0.5))
breset031neg reset_031_neg vss v = {vdd} * (1 - v(release) / {vdd}) * max(0, min(1, (v(timer_031_neg) - 1) * {reset_delay / 20n} + 0.5))
breset045pos reset_045_pos vss v = {vdd} * (1 - v(release) / {vdd}) * max(0, min(1, (v(timer_045_pos) - 1) * {reset_delay / 20n} + 0.5))
breset045neg reset_045_neg vss v = {vdd} * (1 - v(release) / {vdd}) * max(0, min(1, (v(timer_045_neg) - 1) * {reset_delay / 20n} + 0.5))

.ic v(timer_031_pos)=1.5 v(timer_031_neg)=1.5 v(timer_045_pos)=1.5 v(timer_045_neg)=1.5

* TOP PLATES
* Each plate is charged while the comparator is held in reset with the tail on, and floats from 2.5 us. The
* copies marked pos have inp above inn, those marked neg inp below.
vcharge charge 0 pwl(0 {vdd} 2.5u {vdd} 2.51u 0)
.model plate_switch sw(vt={vdd / 2} vh=0.1 ron=1k roff=1e16)
vhigh031 high_031 0 {0.31 + dv / 2}
vlow031 low_031 0 {0.31 - dv / 2}
vhigh045 high_045 0 {0.45 + dv / 2}
vlow045 low_045 0 {0.45 - dv / 2}

sp031pos high_031 inp_031_pos charge 0 plate_switch
sn031pos low_031 inn_031_pos charge 0 plate_switch
sp031neg low_031 inp_031_neg charge 0 plate_switch
sn031neg high_031 inn_031_neg charge 0 plate_switch
sp045pos high_045 inp_045_pos charge 0 plate_switch
sn045pos low_045 inn_045_pos charge 0 plate_switch
sp045neg low_045 inp_045_neg charge 0 plate_switch
sn045neg high_045 inn_045_neg charge 0 plate_switch

cp031pos inp_031_pos vss {plate}
cn031pos inn_031_pos vss {plate}
cp031neg inp_031_neg vss {plate}
cn031neg inn_031_neg vss {plate}
cp045pos inp_045_pos vss {plate}
cn045pos inn_045_pos vss {plate}
cp045neg inp_045_neg vss {plate}
cn045neg inn_045_neg vss {plate}

* DEVICES UNDER TEST
x031pos inp_031_pos inn_031_pos reset_031_pos idle outp_031_pos outn_031_pos vdd vss comparator
x031neg inp_031_neg inn_031_neg reset_031_neg idle outp_031_neg outn_031_neg vdd vss comparator
x045pos inp_045_pos inn_045_pos reset_045_pos idle outp_045_pos outn_045_pos vdd vss comparator
x045neg inp_045_neg inn_045_neg reset_045_neg idle outp_045_neg outn_045_neg vdd vss comparator

* A step of 0.01 LSB is 10 uV on a plate, so the tolerances are far below the other benches'. Loosening reltol
* to 1e-5 moves no step by more than 1e-5 LSB at tt.
.option reltol=1e-6 vntol=1e-10 abstol=1e-14 method=gear

* MEASUREMENT
* Decision 2 is read, from just before its release to just before the next one, so the cycle ends in reset with
* the drains back at vss. The charges are vectors against each plate's source, because a measure keeps only seven
* digits and a B source probe at these tolerances stalls the time step.
.control
set num_threads=1
tran 5n 24u
let lsb_fc = plate_ff / 1024

let qp_031_pos = (v(inp_031_pos) - v(high_031)) * plate_ff
let qn_031_pos = (v(inn_031_pos) - v(low_031)) * plate_ff
let qp_031_neg = (v(inp_031_neg) - v(low_031)) * plate_ff
let qn_031_neg = (v(inn_031_neg) - v(high_031)) * plate_ff
let qp_045_pos = (v(inp_045_pos) - v(high_045)) * plate_ff
let qn_045_pos = (v(inn_045_pos) - v(low_045)) * plate_ff
let qp_045_neg = (v(inp_045_neg) - v(low_045)) * plate_ff
let qn_045_neg = (v(inn_045_neg) - v(high_045)) * plate_ff

foreach cm 031 045
  foreach sign pos neg

    * DECISION
    * The decision is taken when the falling output crosses half the supply.
    let outputs_{$cm}_{$sign} = v(outp_{$cm}_{$sign}) + v(outn_{$cm}_{$sign})
    meas tran decided_{$cm}_{$sign} when outputs_{$cm}_{$sign}=1.35 fall=1 from=13.02u

    * BACK IN RESET
    meas tran held_{$cm}_{$sign} when v(reset_{$cm}_{$sign})=0.45 rise=1 from=13.02u
    let reset_delay_us_{$cm}_{$sign} = (held_{$cm}_{$sign} - decided_{$cm}_{$sign}) * 1e6

    * A copy that never decides, or is not back in reset before the cycle ends, is not measured and prints nothing.
    * The condition of an if takes no braces, hence the variable.
    set held = held_{$cm}_{$sign}
    if $held < 22.9u

      * EACH PLATE
      foreach side p n
        meas tran q{$side}_start_{$cm}_{$sign} find q{$side}_{$cm}_{$sign} at=12.99u
        meas tran q{$side}_end_{$cm}_{$sign} find q{$side}_{$cm}_{$sign} at=22.99u
        meas tran q{$side}_max_{$cm}_{$sign} max q{$side}_{$cm}_{$sign} from=12.99u to=22.99u
        meas tran q{$side}_min_{$cm}_{$sign} min q{$side}_{$cm}_{$sign} from=12.99u to=22.99u
        let kick_fc_{$side}_{$cm}_{$sign} = q{$side}_end_{$cm}_{$sign} - q{$side}_start_{$cm}_{$sign}
        let step_lsb_{$side}_{$cm}_{$sign} = kick_fc_{$side}_{$cm}_{$sign} / lsb_fc
        let rise_{$side}_{$cm}_{$sign} = q{$side}_max_{$cm}_{$sign} - q{$side}_start_{$cm}_{$sign}
        let fall_{$side}_{$cm}_{$sign} = q{$side}_min_{$cm}_{$sign} - q{$side}_start_{$cm}_{$sign}
        let excursion_lsb_{$side}_{$cm}_{$sign} = ((rise_{$side}_{$cm}_{$sign} ge -fall_{$side}_{$cm}_{$sign}) * rise_{$side}_{$cm}_{$sign} + (rise_{$side}_{$cm}_{$sign} lt -fall_{$side}_{$cm}_{$sign}) * fall_{$side}_{$cm}_{$sign}) / lsb_fc
      end

      * DIFFERENTIAL AND COMMON MODE
      let step_dm_lsb_{$cm}_{$sign} = step_lsb_p_{$cm}_{$sign} - step_lsb_n_{$cm}_{$sign}
      let step_cm_lsb_{$cm}_{$sign} = (step_lsb_p_{$cm}_{$sign} + step_lsb_n_{$cm}_{$sign}) / 2
      let qdm_{$cm}_{$sign} = qp_{$cm}_{$sign} - qn_{$cm}_{$sign}
      meas tran qdm_start_{$cm}_{$sign} find qdm_{$cm}_{$sign} at=12.99u
      meas tran qdm_max_{$cm}_{$sign} max qdm_{$cm}_{$sign} from=12.99u to=22.99u
      meas tran qdm_min_{$cm}_{$sign} min qdm_{$cm}_{$sign} from=12.99u to=22.99u
      let rise_dm_{$cm}_{$sign} = qdm_max_{$cm}_{$sign} - qdm_start_{$cm}_{$sign}
      let fall_dm_{$cm}_{$sign} = qdm_min_{$cm}_{$sign} - qdm_start_{$cm}_{$sign}
      let excursion_dm_lsb_{$cm}_{$sign} = ((rise_dm_{$cm}_{$sign} ge -fall_dm_{$cm}_{$sign}) * rise_dm_{$cm}_{$sign} + (rise_dm_{$cm}_{$sign} lt -fall_dm_{$cm}_{$sign}) * fall_dm_{$cm}_{$sign}) / lsb_fc

      * AT THE DECISION
      meas tran qdm_decided_{$cm}_{$sign} find qdm_{$cm}_{$sign} at=decided_{$cm}_{$sign}
      let decision_dm_lsb_{$cm}_{$sign} = (qdm_decided_{$cm}_{$sign} - qdm_start_{$cm}_{$sign}) / lsb_fc

      print kick_fc_p_{$cm}_{$sign} kick_fc_n_{$cm}_{$sign} step_lsb_p_{$cm}_{$sign} step_lsb_n_{$cm}_{$sign}
      print excursion_lsb_p_{$cm}_{$sign} excursion_lsb_n_{$cm}_{$sign} excursion_dm_lsb_{$cm}_{$sign}
      print decision_dm_lsb_{$cm}_{$sign} step_dm_lsb_{$cm}_{$sign} step_cm_lsb_{$cm}_{$sign} reset_delay_us_{$cm}_{$sign}
    end
  end
end

* DIFFERENCES
* The largest step difference between the two plates of one decision, and between the two common modes on one
* plate. A copy left unmeasured leaves both undefined, so neither is printed.
let step_diff_sides_lsb = max(max(abs(step_dm_lsb_031_pos), abs(step_dm_lsb_031_neg)), max(abs(step_dm_lsb_045_pos), abs(step_dm_lsb_045_neg)))
let cm_diff_pos = max(abs(step_lsb_p_031_pos - step_lsb_p_045_pos), abs(step_lsb_n_031_pos - step_lsb_n_045_pos))
let cm_diff_neg = max(abs(step_lsb_p_031_neg - step_lsb_p_045_neg), abs(step_lsb_n_031_neg - step_lsb_n_045_neg))
let step_diff_cm_lsb = max(cm_diff_pos, cm_diff_neg)
print step_diff_sides_lsb step_diff_cm_lsb
.endc
