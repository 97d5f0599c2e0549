// ebb-anchor: the two pump DAC words by N (combinational table).
//
// ICPI sets the integral pump's current (I_I = 2 x ICPI x the DAC's unit current: its integral
// legs are 2, 4, 8 and 16 units), ICPP the proportional pump's (I_P = 22 x ICPP x the unit current),
// so that the loop's bandwidth and damping stay within the specification at every N. One row per
// N; change a row's two numbers to change the table. The rows are chosen from the model
// (model/response.tcl on the block laws that scripts/char.tcl measures: the sampled loop's
// bandwidth and peaking, the damping of equation 8 and the static phase error estimate q0_i / I_I
// at each N's operating point, the band and VINT that the band search gives). With the
// regulator's degenerated pair (ebb_vreg) the damping follows the corner far less than before, and
// one integral word for every N centres it: ICPI = 6 gave zeta 0.91 to 1.24 at N = 4 and 8 over tt,
// ss, ff and the skewed corners sf at -40 and 125 C (model bench on the schematics, working-tree
// runs of this table); ICPI = 7 gave 0.84 to 1.15 with peaking 1.80 dB at ff, and the proportional
// words are those of the table before. The figures by N and corner are in the datasheet:
//
// | N | ICPI | ICPP |
// |---|------|------|
// | 4 |   6  |   8  |
// | 5 |   6  |   8  |
// | 6 |   6  |   9  |
// | 7 |   6  |   9  |
// | 8 |   6  |   9  |
//
// ICPP's bit 3 is on in every row: the proportional pump always uses the DAC's largest leg.
//
// Other N never reach the table (the register block refuses them); they get the N = 8 row.
`timescale 1ns/1ps

module ebb_pump_table (
    input  logic [3:0] n,
    output logic [3:0] icpi,
    output logic [3:0] icpp
);
    always_comb begin
        case (n)
            4'd4:    begin icpi = 4'd6;  icpp = 4'd8;  end
            4'd5:    begin icpi = 4'd6;  icpp = 4'd8;  end
            4'd6:    begin icpi = 4'd6;  icpp = 4'd9;  end
            4'd7:    begin icpi = 4'd6;  icpp = 4'd9;  end
            4'd8:    begin icpi = 4'd6;  icpp = 4'd9;  end
            default: begin icpi = 4'd6;  icpp = 4'd9;  end
        endcase
    end
endmodule
