// arnbb behavioural model
`include "constants.vams"
`include "disciplines.vams"

module arnbb(VDD, VSS, EN, VREF, VCMD, VSNS, IOUT, UP, DN, HYS1, HYS0);
  inout VDD, VSS, EN, VREF, VCMD, VSNS, IOUT, UP, DN, HYS1, HYS0;
  electrical VDD, VSS, EN, VREF, VCMD, VSNS, IOUT, UP, DN, HYS1, HYS0;
  electrical ready, pre_push, pre_pull, drive_push, drive_pull, hold_push, hold_pull, kick_push, kick_pull;
  electrical tap_push, tap_pull;

  // window, from the shift bench and the comparator's own trip
  parameter real window_gain = 0.16667 from (0:inf);  // V/V, trip per volt of VREF, set by the divider and shift ratios
  parameter real level_low = 0.5;                     // V, sense level of the low characterisation run
  parameter real level_high = 1.3;                    // V, sense level of the high characterisation run
  parameter real push_offset_low = 0;                 // V, push trip minus window_gain*VREF at level_low (shift and comparator runs)
  parameter real push_offset_high = 0;                // V, the same at level_high
  parameter real pull_offset_low = 0;                 // V, pull trip offset at level_low
  parameter real pull_offset_high = 0;                // V, pull trip offset at level_high
  parameter real push_hysteresis = 0.003 from [0:inf);  // V, comparator's own, input-referred, comparator run
  parameter real pull_hysteresis = 0.003 from [0:inf);  // V, comparator's own, input-referred, comparator run
  parameter real push_step_gain = 0.016667 from [0:inf);  // V/V, release step of a full segment per volt of VREF, shift run
  parameter real pull_step_gain = 0.016667 from [0:inf);  // V/V, the same for the pull side
  parameter real push_half_gain = 0.0083333 from [0:inf);  // V/V, release step of a half segment per volt of VREF, shift run
  parameter real pull_half_gain = 0.0083333 from [0:inf);  // V/V, the same for the pull side

  // lag of each moving tap beyond the plain 20 kOhm tap of the comparator runs, tap run
  parameter real push_tap_tau = 1e-9 from (0:inf);   // s, push comparator's command tap (CMDU)
  parameter real pull_tap_tau = 1e-9 from (0:inf);   // s, pull comparator's command tap (CMDD), with the shift segments

  // preamp lag, fitted to the comparator's delay against overdrive
  parameter real push_width = 0.05 from (0:inf);      // V, input-referred overdrive that half-saturates the push preamp
  parameter real pull_width = 0.05 from (0:inf);      // V, the same for the pull preamp
  parameter real push_tau_low = 30e-9 from (0:inf);   // s, push preamp lag at level_low
  parameter real push_tau_high = 30e-9 from (0:inf);  // s, push preamp lag at level_high
  parameter real pull_tau_low = 30e-9 from (0:inf);   // s, pull preamp lag at level_low
  parameter real pull_tau_high = 30e-9 from (0:inf);  // s, pull preamp lag at level_high
  parameter real push_release_low = 40e-9 from (0:inf);   // s, push preamp lag while releasing, level_low
  parameter real push_release_high = 40e-9 from (0:inf);  // s, the same at level_high
  parameter real pull_release_low = 40e-9 from (0:inf);   // s, pull preamp lag while releasing, level_low
  parameter real pull_release_high = 40e-9 from (0:inf);  // s, the same at level_high

  // driver, from the driver run
  parameter real drive_tau_on = 5e-9 from (0:inf);    // s, flag rise lag, comparator output to UP or DN
  parameter real drive_tau_off = 5e-9 from (0:inf);   // s, flag fall lag
  parameter real dead_tau = 5e-9 from (0:inf);        // s, lag of the interlock after a source opens
  parameter real ready_tau = 300e-9 from (0:inf);     // s, lag from EN to the ready flag

  // sources, from the drive runs at 0.5, 0.9 and 1.3 V
  parameter real push_current = 10e-3 from [0:inf);   // A, settled push current at 0.9 V
  parameter real push_slope = 0;                      // A/V, its slope against the output voltage
  parameter real push_curvature = 0;                  // A/V^2, its curvature
  parameter real pull_current = 10e-3 from [0:inf);   // A, settled pull current at 0.9 V
  parameter real pull_slope = 0;                      // A/V
  parameter real pull_curvature = 0;                  // A/V^2
  parameter real push_surge = 0;                      // A, extra push current just after closure
  parameter real pull_surge = 0;                      // A, extra pull current just after closure
  parameter real push_surge_tau = 100e-9 from (0:inf);  // s, decay of the push surge
  parameter real pull_surge_tau = 100e-9 from (0:inf);  // s, decay of the pull surge
  parameter real knee = 0.05 from (0:inf);            // V, compliance knee at either rail

  // pin currents, from the supply run
  parameter real iq = 40e-6 from [0:inf);             // A, VDD current enabled at rest
  parameter real ipd = 0.5e-6 from [0:inf);           // A, VDD current powered down
  parameter real input_resistance = 45e3 from (0:inf);  // ohm, VCMD and VSNS to VSS while enabled

  // numerical settings, not fitted
  parameter real logic_width = 0.02 from (0:inf);     // V, EN decision width
  parameter real state_width = 0.02 from (0:inf);     // normalised, width of each state decision
  parameter real decision = 0.2e-3 from (0:inf);      // V, input-referred width of each comparator decision
  parameter real flag_resistance = 1e3 from (0:inf);  // ohm, UP and DN output resistance
  parameter real fast_tau = 1e-9 from (0:inf);        // s, the interlock's closing lag

  real vdd, enable, ready_state, level, share, error, hys0, hys1, full_segments, half_segments;
  real push_trip, pull_trip, push_state, pull_state, push_steered, pull_steered;
  real push_target, pull_target, push_tau, pull_tau;
  real push_on, pull_on, push_busy, pull_busy, push_request, pull_request;
  real push_hold_tau, pull_hold_tau, push_drive_tau, pull_drive_tau;
  real headroom_push, headroom_pull, push_amps, pull_amps;

  analog function real decide;
    input x, width;
    real x, width;
    decide = 0.5 * (1 + tanh(x / width));
  endfunction

  analog begin
    vdd = V(VDD, VSS);
    enable = decide(V(EN, VSS) - 0.5 * vdd, logic_width);
    hys0 = decide(V(HYS0, VSS) - 0.5 * vdd, logic_width);
    hys1 = decide(V(HYS1, VSS) - 0.5 * vdd, logic_width);

    // steered segments: one full for HYS0, two for HYS1, one half for either
    full_segments = hys0 + 2 * hys1;
    half_segments = hys0 + hys1 - hys0 * hys1;
    push_steered = (push_step_gain * full_segments + push_half_gain * half_segments) * V(VREF, VSS);
    pull_steered = (pull_step_gain * full_segments + pull_half_gain * half_segments) * V(VREF, VSS);

    // ready flag lags EN
    I(ready) <+ ddt(V(ready));
    I(ready) <+ (V(ready) - enable) / ready_tau;
    ready_state = decide(V(ready) - 0.5, state_width);

    // window edges at this sense level
    level = V(VSNS, VSS);
    share = (level - level_low) / (level_high - level_low);
    error = V(VCMD, VSNS);

    // each side sees the error through the extra lag of its moving tap
    I(tap_push) <+ ddt(V(tap_push));
    I(tap_push) <+ (V(tap_push) - error) / push_tap_tau;
    I(tap_pull) <+ ddt(V(tap_pull));
    I(tap_pull) <+ (V(tap_pull) - error) / pull_tap_tau;
    push_trip = window_gain * V(VREF, VSS) + push_offset_low + share * (push_offset_high - push_offset_low);
    pull_trip = window_gain * V(VREF, VSS) + pull_offset_low + share * (pull_offset_high - pull_offset_low);

    // comparator states, with hysteresis fed back from each decision
    // The decision is narrow against the hysteresis, so the loop gain through it is well above
    // one and the state is bistable, with its edges at the trip and the trip less the hysteresis.
    // The steered segments follow the driven source, after the ready gating and the interlock.
    push_state = decide(V(pre_push), decision / push_width);
    pull_state = decide(V(pre_pull), decision / pull_width);
    push_target = enable * tanh((V(tap_push) - push_trip + push_hysteresis * push_state
        + push_steered * V(drive_push)) / push_width) - (1 - enable);
    pull_target = enable * tanh((-V(tap_pull) - pull_trip + pull_hysteresis * pull_state
        + pull_steered * V(drive_pull)) / pull_width) - (1 - enable);

    // Each preamp lags toward its target with one time constant when firing and another when releasing.
    // Only the conductance switches, so the node current stays continuous.
    if (push_target > V(pre_push))
      push_tau = push_tau_low + share * (push_tau_high - push_tau_low);
    else
      push_tau = push_release_low + share * (push_release_high - push_release_low);
    if (pull_target > V(pre_pull))
      pull_tau = pull_tau_low + share * (pull_tau_high - pull_tau_low);
    else
      pull_tau = pull_release_low + share * (pull_release_high - pull_release_low);
    I(pre_push) <+ ddt(V(pre_push));
    I(pre_push) <+ (V(pre_push) - push_target) / push_tau;
    I(pre_pull) <+ ddt(V(pre_pull));
    I(pre_pull) <+ (V(pre_pull) - pull_target) / pull_tau;

    // interlock: each source waits until the other has been off for the dead time
    push_on = decide(V(drive_push) - 0.5, state_width);
    pull_on = decide(V(drive_pull) - 0.5, state_width);
    push_hold_tau = push_on > V(hold_push) ? fast_tau : dead_tau;
    pull_hold_tau = pull_on > V(hold_pull) ? fast_tau : dead_tau;
    I(hold_push) <+ ddt(V(hold_push));
    I(hold_push) <+ (V(hold_push) - push_on) / push_hold_tau;
    I(hold_pull) <+ ddt(V(hold_pull));
    I(hold_pull) <+ (V(hold_pull) - pull_on) / pull_hold_tau;
    push_busy = decide(V(hold_push) - 0.5, state_width);
    pull_busy = decide(V(hold_pull) - 0.5, state_width);

    // driver lags
    push_request = push_state * ready_state * enable * (1 - pull_busy);
    pull_request = pull_state * ready_state * enable * (1 - push_busy);
    push_drive_tau = push_request > V(drive_push) ? drive_tau_on : drive_tau_off;
    pull_drive_tau = pull_request > V(drive_pull) ? drive_tau_on : drive_tau_off;
    I(drive_push) <+ ddt(V(drive_push));
    I(drive_push) <+ (V(drive_push) - push_request) / push_drive_tau;
    I(drive_pull) <+ ddt(V(drive_pull));
    I(drive_pull) <+ (V(drive_pull) - pull_request) / pull_drive_tau;

    // flags
    I(UP, VSS) <+ (V(UP, VSS) - vdd * push_on) / flag_resistance;
    I(DN, VSS) <+ (V(DN, VSS) - vdd * pull_on) / flag_resistance;

    // surge memory: each kick node lags its source's state, so on - kick decays after closure
    I(kick_push) <+ ddt(V(kick_push));
    I(kick_push) <+ (V(kick_push) - push_on) / push_surge_tau;
    I(kick_pull) <+ ddt(V(kick_pull));
    I(kick_pull) <+ (V(kick_pull) - pull_on) / pull_surge_tau;

    // sources: settled current against output voltage, the closure surge, and a soft knee at each rail
    headroom_push = V(VDD, IOUT);
    headroom_pull = V(IOUT, VSS);
    push_amps = push_current + push_slope * (V(IOUT, VSS) - 0.9) + push_curvature * pow(V(IOUT, VSS) - 0.9, 2);
    pull_amps = pull_current + pull_slope * (V(IOUT, VSS) - 0.9) + pull_curvature * pow(V(IOUT, VSS) - 0.9, 2);
    I(VDD, IOUT) <+ (push_on * push_amps + push_surge * max(push_on - V(kick_push), 0)) * tanh(max(headroom_push, 0) / knee);
    I(IOUT, VSS) <+ (pull_on * pull_amps + pull_surge * max(pull_on - V(kick_pull), 0)) * tanh(max(headroom_pull, 0) / knee);

    // pin currents
    I(VDD, VSS) <+ iq * enable + ipd * (1 - enable);
    I(VCMD, VSS) <+ enable * V(VCMD, VSS) / input_resistance;
    I(VSNS, VSS) <+ enable * V(VSNS, VSS) / input_resistance;
  end
endmodule
