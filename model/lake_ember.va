// lake_ember: averaged model of the cold starter, ring, pump and the loads on VOUT
//
// The ring is a frequency, the pump a Thevenin source whose conductance follows that
// frequency, and VOUT carries the detector and the pump's leakage. Nothing switches, so the
// model runs with steps of many ring periods. The phase port counts ring periods, one volt
// each, so that a bench can stop on a period count. Every part is fitted at two temperatures,
// cold and hot, and the pump also at two inputs, low and high. Between them the pump's cf_eff
// and v_sat are straight lines in VIN, and every fitted value is a straight line in T or,
// for currents and the ring's scale, a power of T. The body current of the core's N devices
// is the one exception, with a junction part that follows the bandgap's activation.

`include "constants.vams"
`include "disciplines.vams"

module lake_ember(vin, vout, phase, vss);
    inout vin, vout, phase, vss;
    electrical vin, vout, phase, vss;

    // fit points
    (* type="instance" *) parameter real t_cold = 273.15 from (0:inf);
    (* type="instance" *) parameter real t_hot = 343.15 from (0:inf);
    (* type="instance" *) parameter real v_low = 0.12 from (0:inf);
    (* type="instance" *) parameter real v_high = 0.30 from (0:inf);

    // ring frequency, f = f_s*ln(1 + exp((VIN - v_t)/(2*n_ring*phi_t)))^2
    (* type="instance" *) parameter real f_s_cold = 1e4 from (0:inf);
    (* type="instance" *) parameter real f_s_hot = 1e4 from (0:inf);
    (* type="instance" *) parameter real v_t_cold = 0.2;
    (* type="instance" *) parameter real v_t_hot = 0.2;
    (* type="instance" *) parameter real n_ring_cold = 1.5 from (0:inf);
    (* type="instance" *) parameter real n_ring_hot = 1.5 from (0:inf);
    (* type="instance" *) parameter real v_start_cold = 0.1 from [0:inf);
    (* type="instance" *) parameter real v_start_hot = 0.1 from [0:inf);
    (* type="instance" *) parameter real v_soft = 2e-3 from (0:inf);

    // ring_core supply current, switching, crowbar, leakage and the N bodies' junctions,
    // I = f*VIN*(c_ring + c_cross*exp(-VIN/(2*n_ring*phi_t))) + i_off*(1 - exp(-VIN/phi_t))
    //     + i_body*(exp(VIN/(n_body*phi_t)) - 1)
    (* type="instance" *) parameter real c_ring_cold = 1e-12 from [0:inf);
    (* type="instance" *) parameter real c_ring_hot = 1e-12 from [0:inf);
    (* type="instance" *) parameter real c_cross_cold = 0 from [0:inf);
    (* type="instance" *) parameter real c_cross_hot = 0 from [0:inf);
    (* type="instance" *) parameter real i_off_cold = 0 from [0:inf);
    (* type="instance" *) parameter real i_off_hot = 0 from [0:inf);
    // i_body = i_body_flat + i_body_junction*(T/t_hot)^(3/n_body)*exp(v_gap/n_body*(1/phi_hot - 1/phi_t))
    (* type="instance" *) parameter real i_body_flat = 0 from [0:inf);
    (* type="instance" *) parameter real i_body_junction = 0 from [0:inf);
    (* type="instance" *) parameter real n_body = 1.3 from (0:inf);
    (* type="instance" *) parameter real v_gap = 1.12 from (0:inf);

    // pump
    (* type="instance" *) parameter integer stages = 4 from [1:inf);
    // gain = gain_max - gain_loss*exp(-VIN/(n_switch*phi_t)), the switches' loss falling with
    // their weak-inversion slope; n_switch is set, not fitted, as two inputs fit only two values
    (* type="instance" *) parameter real n_switch = 1.5 from (0:inf);
    (* type="instance" *) parameter real gain_max_cold = 0.85 from [0:inf);
    (* type="instance" *) parameter real gain_max_hot = 0.85 from [0:inf);
    (* type="instance" *) parameter real gain_loss_cold = 0;
    (* type="instance" *) parameter real gain_loss_hot = 0;
    (* type="instance" *) parameter real cf_low_cold = 0.3e-12 from (0:inf);
    (* type="instance" *) parameter real cf_high_cold = 0.3e-12 from (0:inf);
    (* type="instance" *) parameter real cf_low_hot = 0.3e-12 from (0:inf);
    (* type="instance" *) parameter real cf_high_hot = 0.3e-12 from (0:inf);
    (* type="instance" *) parameter real v_sat_low_cold = 1e3 from (0:inf);
    (* type="instance" *) parameter real v_sat_high_cold = 1e3 from (0:inf);
    (* type="instance" *) parameter real v_sat_low_hot = 1e3 from (0:inf);
    (* type="instance" *) parameter real v_sat_high_hot = 1e3 from (0:inf);

    // pump leakage to the substrate, I = g_shunt*VOUT + i_shunt*(1 - exp(-VOUT/phi_t))
    (* type="instance" *) parameter real g_shunt_cold = 0 from [0:inf);
    (* type="instance" *) parameter real g_shunt_hot = 0 from [0:inf);
    (* type="instance" *) parameter real i_shunt_cold = 0 from [0:inf);
    (* type="instance" *) parameter real i_shunt_hot = 0 from [0:inf);

    // detector supply current, I = i_pg + g_pg*VOUT below and above its trip
    (* type="instance" *) parameter real v_pg_trip_cold = 0.5 from (0:inf);
    (* type="instance" *) parameter real v_pg_trip_hot = 0.5 from (0:inf);
    (* type="instance" *) parameter real v_pg_soft = 5e-3 from (0:inf);
    (* type="instance" *) parameter real i_pg_low_cold = 0 from [0:inf);
    (* type="instance" *) parameter real i_pg_low_hot = 0 from [0:inf);
    (* type="instance" *) parameter real g_pg_low_cold = 0 from [0:inf);
    (* type="instance" *) parameter real g_pg_low_hot = 0 from [0:inf);
    (* type="instance" *) parameter real i_pg_high_cold = 0 from [0:inf);
    (* type="instance" *) parameter real i_pg_high_hot = 0 from [0:inf);
    (* type="instance" *) parameter real g_pg_high_cold = 0 from [0:inf);
    (* type="instance" *) parameter real g_pg_high_hot = 0 from [0:inf);

    // straight line between the two fits
    analog function real line;
        input cold, hot, share;
        real cold, hot, share;
        line = cold + share * (hot - cold);
    endfunction

    // power of T between the two fits, for currents that grow by decades
    // A current fitted as zero at one end falls back to the straight line.
    analog function real power;
        input cold, hot, ratio, span, share;
        real cold, hot, ratio, span, share;
        if (cold > 0 && hot > 0)
            power = cold * pow(ratio, ln(hot / cold) / span);
        else
            power = cold + share * (hot - cold);
    endfunction

    real phi_t, warm, ratio, span, across, v_in, v_out;
    real f_s, v_t, n_ring, v_start, running, frequency;
    real gain, cf_eff, v_sat, v_source, deficit, i_out;
    real turn_on, i_leak, pg_high, i_pg;
    real phi_hot, i_body, i_core;

    analog begin
        phi_t = $vt;
        warm = ($temperature - t_cold) / (t_hot - t_cold);
        ratio = $temperature / t_cold;
        span = ln(t_hot / t_cold);
        v_in = V(vin, vss);
        v_out = V(vout, vss);
        across = (v_in - v_low) / (v_high - v_low);

        // ring
        f_s = power(f_s_cold, f_s_hot, ratio, span, warm);
        v_t = line(v_t_cold, v_t_hot, warm);
        n_ring = line(n_ring_cold, n_ring_hot, warm);
        v_start = line(v_start_cold, v_start_hot, warm);
        running = 0.5 * (1 + tanh((v_in - v_start) / v_soft));
        frequency = f_s * pow(ln(1 + exp((v_in - v_t) / (2 * n_ring * phi_t))), 2) * running;

        // phase count, a 1 F capacitor charged by the frequency
        // The 1 pS leak only gives the node a DC path and loses 3e-10 periods a second at 300.
        I(phase, vss) <+ ddt(V(phase, vss)) + 1e-12 * V(phase, vss) - frequency;

        // pump
        // Each stage is a source gain*VIN behind 1/(2*f*cf_eff) and carries the same current.
        // The switches cannot move cf_eff*deficit in half a period once the deficit nears
        // v_sat, which bends the charging curve well before VOUT approaches v_source.
        gain = max(line(gain_max_cold, gain_max_hot, warm)
                   - line(gain_loss_cold, gain_loss_hot, warm) * exp(-v_in / (n_switch * phi_t)), 0);
        cf_eff = max(line(line(cf_low_cold, cf_high_cold, across),
                          line(cf_low_hot, cf_high_hot, across), warm), 1e-16);
        v_sat = max(line(line(v_sat_low_cold, v_sat_high_cold, across),
                         line(v_sat_low_hot, v_sat_high_hot, across), warm), 1e-3);
        v_source = v_in * (1 + stages * gain);
        deficit = (v_source - v_out) / stages;
        i_out = 2 * frequency * cf_eff * deficit / (1 + abs(deficit) / v_sat);

        // loads on VOUT
        turn_on = 1 - exp(-v_out / phi_t);
        i_leak = power(g_shunt_cold, g_shunt_hot, ratio, span, warm) * v_out
                 + power(i_shunt_cold, i_shunt_hot, ratio, span, warm) * turn_on;
        pg_high = 0.5 * (1 + tanh((v_out - line(v_pg_trip_cold, v_pg_trip_hot, warm)) / v_pg_soft));
        i_pg = turn_on * ((1 - pg_high) * (power(i_pg_low_cold, i_pg_low_hot, ratio, span, warm)
                                           + power(g_pg_low_cold, g_pg_low_hot, ratio, span, warm) * v_out)
                          + pg_high * (power(i_pg_high_cold, i_pg_high_hot, ratio, span, warm)
                                       + power(g_pg_high_cold, g_pg_high_hot, ratio, span, warm) * v_out));
        I(vout, vss) <+ i_leak + i_pg - i_out;

        // input current
        // ring_core draws its own current with the pump idle on its clocks, and every stage's
        // clock and the pump's own input carry i_out on top.
        phi_hot = phi_t * t_hot / $temperature;
        i_body = i_body_flat + i_body_junction * pow($temperature / t_hot, 3 / n_body)
                 * exp(v_gap / n_body * (1 / phi_hot - 1 / phi_t));
        i_core = frequency * v_in * (line(c_ring_cold, c_ring_hot, warm)
                                     + line(c_cross_cold, c_cross_hot, warm) * exp(-v_in / (2 * n_ring * phi_t)))
                 + power(i_off_cold, i_off_hot, ratio, span, warm) * (1 - exp(-v_in / phi_t))
                 + i_body * (exp(v_in / (n_body * phi_t)) - 1);
        I(vin, vss) <+ i_core + (stages + 1) * i_out;
    end
endmodule
