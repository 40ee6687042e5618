// lake_ember: averaged model of the cold starter, ring, pump and the loads on VOUT
//
// The ring is a frequency, the pump a Thevenin source whose conductance follows that
// frequency, and VOUT carries the detector and the pump's leakage. Nothing switches, so the
// model runs with steps of many ring periods. The phase port counts ring periods, one volt
// each, so that a bench can stop on a period count.

`include "constants.vams"
`include "disciplines.vams"

module lake_ember(vin, vout, phase, vss);
    inout vin, vout, phase, vss;
    electrical vin, vout, phase, vss;

    // ring frequency and supply current
    (* type="instance" *) parameter real f_ref = 1e4 from (0:inf);
    (* type="instance" *) parameter real v_ref = 0.2 from (0:inf);
    (* type="instance" *) parameter real n_ring = 2 from (0:inf);
    (* type="instance" *) parameter real v_start = 0.1 from [0:inf);
    (* type="instance" *) parameter real v_soft = 2e-3 from (0:inf);
    (* type="instance" *) parameter real c_ring = 1e-12 from [0:inf);
    (* type="instance" *) parameter real g_ring = 0 from [0:inf);

    // pump
    (* type="instance" *) parameter integer stages = 4 from [1:inf);
    (* type="instance" *) parameter real gain = 0.9 from [0:inf);
    (* type="instance" *) parameter real cf_eff = 0.25e-12 from (0:inf);
    (* type="instance" *) parameter real v_sat = 1e3 from (0:inf);

    // pump leakage to the substrate
    (* type="instance" *) parameter real g_shunt = 0 from [0:inf);
    (* type="instance" *) parameter real i_shunt = 0 from [0:inf);

    // detector supply current, below and above its trip
    (* type="instance" *) parameter real v_pg_trip = 0.5 from (0:inf);
    (* type="instance" *) parameter real v_pg_soft = 5e-3 from (0:inf);
    (* type="instance" *) parameter real i_pg_low = 0 from [0:inf);
    (* type="instance" *) parameter real g_pg_low = 0 from [0:inf);
    (* type="instance" *) parameter real i_pg_high = 0 from [0:inf);
    (* type="instance" *) parameter real g_pg_high = 0 from [0:inf);

    real phi_t, v_in, v_out;
    real running, frequency;
    real v_source, deficit, i_out;
    real turn_on, pg_high, i_pg, i_leak;

    analog begin
        phi_t = $vt;
        v_in = V(vin, vss);
        v_out = V(vout, vss);

        // ring
        running = 0.5 * (1 + tanh((v_in - v_start) / v_soft));
        frequency = f_ref * exp((v_in - v_ref) / (n_ring * phi_t)) * running;

        // phase count, a 1 F capacitor charged by the frequency
        // The 1 pS leak only gives the node a DC path and loses 3e-10 periods a second at 300.
        I(phase, vss) <+ ddt(V(phase, vss)) + 1e-12 * V(phase, vss) - frequency;

        // pump
        // Each stage is a source gain*VIN behind 1/(2*f*cf_eff) and carries the same current.
        // The switches cannot move cf_eff*deficit in half a period once the deficit nears
        // v_sat, which bends the charging curve well before VOUT approaches v_source.
        v_source = v_in * (1 + stages * gain);
        deficit = (v_source - v_out) / stages;
        i_out = 2 * frequency * cf_eff * deficit / (1 + abs(deficit) / v_sat);

        // loads on VOUT
        turn_on = 1 - exp(-v_out / phi_t);
        i_leak = g_shunt * v_out + i_shunt * turn_on;
        pg_high = 0.5 * (1 + tanh((v_out - v_pg_trip) / v_pg_soft));
        i_pg = turn_on * ((1 - pg_high) * (i_pg_low + g_pg_low * v_out)
                          + pg_high * (i_pg_high + g_pg_high * v_out));
        I(vout, vss) <+ i_leak + i_pg - i_out;

        // input current
        // Every stage's clock and the pump's own input carry i_out, and the buffer also
        // charges the ring's and the clocks' capacitance once a period.
        I(vin, vss) <+ frequency * c_ring * v_in + g_ring * v_in + (stages + 1) * i_out;
    end
endmodule
