`include "constants.vams"
`include "disciplines.vams"

module clavarn_model(in, out, vref, en, test, vdd, vss);
    inout in, out, vref, en, test, vdd, vss;
    electrical in, out, vref, en, test, vdd, vss;
    electrical source, drive, well, baseline, band, delay, noise;

    // INPUT ADMITTANCE
    parameter real c_fixed = 24e-15 from [0:inf);      // IN to held nodes, PR_in's at 1 kHz
    parameter real c_well = 630e-15 from [0:inf);      // MP1 gate to body, IN route to its V_D guard
    parameter real c_source = 415e-15 from [0:inf);    // MP1 gate to source, IN to VS and X
    parameter real c_inn = 10e-15 from [0:inf);        // IN to INN
    parameter real c_out = 0 from [0:inf);             // IN to OUT
    parameter real g_in = 0.68e-12 from [0:inf);       // PR_in at DC
    parameter real vs_tracking = 0.9966 from (0:inf);  // VS/IN below its pole
    parameter real f_source = 123e3 from (0:inf);      // pole of VS/IN
    parameter real k = 1.0077 from (0:inf);            // A2, AOUT/VS below its pole
    parameter real f_a2 = 726e3 from (0:inf);          // pole of AOUT/VS
    parameter real f_well = 96e3 from (0:inf);         // R_bw pole of the well drive
    parameter real g_switch = 1e-6 from (0:inf);       // S_in, closed in the window

    // GAIN
    parameter real gain = 9.957 from (1:inf);
    parameter real f_low = 1.2e-3 from (0:inf);        // one PR_fb element on C1
    parameter real f_high = 103e3 from (0:inf);
    parameter real cubic = -0.052;                     // 1/V^2, on OUT - VREF
    parameter real step_window = -3.4e-3;              // OUT step at the window end
    parameter real swing_low = 0.01 from [0:inf);      // OUT's lowest level above VSS
    parameter real swing_high = 0.05 from [0:inf);     // OUT's highest level below VDD
    parameter real swing_knee = 0.02 from (0:inf);

    // NOISE, INPUT-REFERRED
    parameter real noise_white = 2.36e-15 from [0:inf);   // V^2/Hz
    parameter real noise_flicker = 8.65e-13 from [0:inf); // V^2/Hz at 1 Hz

    // MODES AND SUPPLY
    parameter real window = 73.5e-6 from (0:inf);      // settle window after EN rises
    parameter real idd = 13.8e-6 from [0:inf);
    parameter real logic_width = 0.05 from (0:inf);

    real x, inn, y, low, high, enabled, tested, released, g_unit;

    analog begin
        g_unit = 1e-6;

        // MODES
        enabled = 0.5*(1 + tanh((V(en, vss) - 0.5*V(vdd, vss))/logic_width));
        tested = 0.5*(1 + tanh((V(test, vss) - 0.5*V(vdd, vss))/logic_width));

        // SETTLE WINDOW
        // The delay node charges towards VDD while EN is high and empties at once while it is
        // low, so the window ends when it crosses VDD/2.
        I(delay) <+ g_unit*(V(delay) - enabled*V(vdd, vss))*(1 + 1e3*(1 - enabled));
        I(delay) <+ g_unit*window/ln(2)*ddt(V(delay));
        released = enabled*0.5*(1 + tanh((V(delay) - 0.5*V(vdd, vss))/logic_width));

        // WELL DRIVE
        // VS follows IN, A2 multiplies it by k and R_bw adds a pole. With TEST or EN low
        // the well is tied to VDD and carries no signal.
        x = V(in, vref);
        I(source) <+ g_unit*(V(source) - vs_tracking*x);
        I(source) <+ g_unit/(2*`M_PI*f_source)*ddt(V(source));
        I(drive) <+ g_unit*(V(drive) - k*V(source));
        I(drive) <+ g_unit/(2*`M_PI*f_a2)*ddt(V(drive));
        I(well) <+ g_unit*(V(well) - enabled*(1 - tested)*V(drive));
        I(well) <+ g_unit/(2*`M_PI*f_well)*ddt(V(well));

        // INPUT ADMITTANCE
        inn = V(out, vref)/gain;
        I(in, vref) <+ ddt(c_fixed*x + c_well*(x - V(well)) + c_source*(x - V(source))
                           + c_inn*(x - inn) + c_out*(x - V(out, vref)));
        I(in, vref) <+ g_in*x + (1 - released)*g_switch*x;

        // INPUT NOISE
        I(noise) <+ g_unit*V(noise);
        I(noise) <+ white_noise(noise_white*g_unit*g_unit, "white");
        I(noise) <+ flicker_noise(noise_flicker*g_unit*g_unit, 1.0, "flicker");

        // LOW POLE
        // The gain network is (1 + s gain/w_low)/(1 + s/w_low), unity at DC. The window
        // holds the baseline so that OUT starts with the step of the window end.
        I(baseline) <+ released*g_unit*(V(baseline) - x - V(noise));
        I(baseline) <+ released*g_unit/(2*`M_PI*f_low)*ddt(V(baseline));
        I(baseline) <+ (1 - released)*1e3*g_unit*(V(baseline) - x - V(noise) + step_window/(gain - 1));

        // HIGH POLE, CUBIC AND SWING
        // OUT bends into the rails over swing_knee, as softplus(z) = max(z, 0) + ln(1 + e^-|z|).
        I(band) <+ g_unit*(V(band) - gain*(x + V(noise)) + (gain - 1)*V(baseline));
        I(band) <+ g_unit/(2*`M_PI*f_high)*ddt(V(band));
        y = V(band) + cubic*V(band)*V(band)*V(band);
        low = V(vss) + swing_low - V(vref);
        high = V(vdd) - swing_high - V(vref);
        y = y - swing_knee*(max((y - high)/swing_knee, 0) + ln(1 + exp(-abs((y - high)/swing_knee))))
              + swing_knee*(max((low - y)/swing_knee, 0) + ln(1 + exp(-abs((low - y)/swing_knee))));
        V(out, vref) <+ released*y;

        // SUPPLY
        I(vdd, vss) <+ enabled*idd;
    end
endmodule
