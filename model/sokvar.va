// ============================================================================
// sokvar.va  Behavioural model of the Sokvar reference macro
// ============================================================================
`include "constants.vams"
`include "disciplines.vams"

// atest is left high impedance: the model has no test mux, and the pins
// tmux_en, tmux_sel1 and tmux_sel0 only load their drivers. The model holds
// VREF at any supply, so it does not show a supply-ramp start or the loss of
// regulation below 1.62 V.
module sokvar(vdd, vss, pd, tmux_en, tmux_sel1, tmux_sel0, vref, atest,
              trim4, trim3, trim2, trim1, trim0);
inout vdd, vss, pd, tmux_en, tmux_sel1, tmux_sel0, vref, atest;
inout trim4, trim3, trim2, trim1, trim0;
electrical vdd, vss, pd, tmux_en, tmux_sel1, tmux_sel0, vref, atest;
electrical trim4, trim3, trim2, trim1, trim0;
electrical ripple, wake;

// ----------------------------------------------------------------------------
// Parameters, typical corner
// ----------------------------------------------------------------------------
// VREF(T) is fitted to the core alone, balanced at each temperature. Values
// from the model bench at typical (signoff sim signoff/sokvar.toml model
// --corner typical, commit 7849cb4).
parameter real vref0    = 1.1738629   from (0:inf);   // V at tref
parameter real tref     = 27;                         // C
parameter real tc1      = 2.189e-6;                   // V/K
parameter real tc2      = -1.4286e-7;                 // V/K^2
parameter real tc3      = 6.6771e-10;                 // V/K^3

// Trim step per code, fitted from the macro at the two ends of the code range
parameter real step0    = 0.85052e-3;                 // V at tref
parameter real step1    = 3.1721e-6;                  // V/K
parameter real step2    = 9.9969e-10;                 // V/K^2

// Supply ripple to vref, around vdd_nom
parameter real vdd_nom  = 1.8         from (0:inf);   // V
parameter real gain0    = 8.0589e-4;                  // V/V below the zero
parameter real f_zero   = 811.77      from (0:inf);   // Hz
parameter real f_pole   = 2.3505e6    from (0:inf);   // Hz

// Wake and power-down
parameter real tau_wake = 1.1929e-6   from (0:inf);   // s
parameter real tau_pd   = 20e-9       from (0:inf);   // s
parameter real v_smooth = 0.05        from (0:inf);   // V, width of the pd threshold

// Output and pins
parameter real r_out    = 100         from (0:inf);   // ohm
parameter real c_in     = 5e-15       from [0:inf);   // F on each control pin

real dtemp, vref_t, supply, on, tau_now, code;

analog function real on_bit;
    input v, supply, width;
    real v, supply, width;
    on_bit = 0.5*(1 + tanh((v - 0.5*supply) / width));
endfunction

analog begin

    // ------------------------------------------------------------------------
    // VREF(T)
    // ------------------------------------------------------------------------
    dtemp  = $temperature - `P_CELSIUS0 - tref;
    vref_t = vref0 + tc1*dtemp + tc2*dtemp*dtemp + tc3*dtemp*dtemp*dtemp;

    // ------------------------------------------------------------------------
    // Trim, two's complement code on trim4 to trim0
    // ------------------------------------------------------------------------
    // Each pin reads as a bit around vdd/2, smoothed as the pd pin is.
    code = on_bit(V(trim0, vss), V(vdd, vss), v_smooth)
         + 2*on_bit(V(trim1, vss), V(vdd, vss), v_smooth)
         + 4*on_bit(V(trim2, vss), V(vdd, vss), v_smooth)
         + 8*on_bit(V(trim3, vss), V(vdd, vss), v_smooth)
         - 16*on_bit(V(trim4, vss), V(vdd, vss), v_smooth);
    vref_t = vref_t + code*(step0 + step1*dtemp + step2*dtemp*dtemp);

    // ------------------------------------------------------------------------
    // Supply path, one pole and one zero
    // ------------------------------------------------------------------------
    // V(ripple) is the supply step seen through the pole; the zero acts on it.
    supply = V(vdd, vss) - vdd_nom;
    I(ripple) <+ V(ripple) - supply;
    I(ripple) <+ ddt(V(ripple)) / (`M_TWO_PI*f_pole);

    // ------------------------------------------------------------------------
    // Wake, first order
    // ------------------------------------------------------------------------
    // on is 1 with pd low and 0 with pd high, crossing at vdd/2. V(wake)
    // follows it with tau_wake on release and tau_pd on entry to power-down.
    on      = 0.5*(1 - tanh((V(pd, vss) - 0.5*V(vdd, vss)) / v_smooth));
    tau_now = on*tau_wake + (1 - on)*tau_pd;
    I(wake) <+ V(wake) - on;
    I(wake) <+ tau_now*ddt(V(wake));

    // ------------------------------------------------------------------------
    // Output
    // ------------------------------------------------------------------------
    I(vref, vss) <+ (V(vref, vss) - V(wake)*(vref_t
                     + gain0*(V(ripple) + ddt(V(ripple))/(`M_TWO_PI*f_zero)))) / r_out;

    // ------------------------------------------------------------------------
    // Control pins, gate load only
    // ------------------------------------------------------------------------
    I(pd, vss)        <+ c_in*ddt(V(pd, vss));
    I(tmux_en, vss)   <+ c_in*ddt(V(tmux_en, vss));
    I(tmux_sel1, vss) <+ c_in*ddt(V(tmux_sel1, vss));
    I(tmux_sel0, vss) <+ c_in*ddt(V(tmux_sel0, vss));
    I(trim4, vss)     <+ c_in*ddt(V(trim4, vss));
    I(trim3, vss)     <+ c_in*ddt(V(trim3, vss));
    I(trim2, vss)     <+ c_in*ddt(V(trim2, vss));
    I(trim1, vss)     <+ c_in*ddt(V(trim1, vss));
    I(trim0, vss)     <+ c_in*ddt(V(trim0, vss));

end
endmodule
