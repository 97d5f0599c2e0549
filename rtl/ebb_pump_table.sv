// ebb-anchor: the two pump DAC words by N (combinational table).
//
// ICPI sets the integral pump's current (I_I = ICPI x the DAC's unit current), ICPP the
// proportional pump's (I_P = 32 x ICPP x the unit current), so that the loop's bandwidth and
// damping stay within the specification at every N. One row per N; change a row's two numbers
// to change the table. The rows are chosen from the model (model/response.tcl on the block laws
// that scripts/char.tcl measured at tt, ss and ff: the sampled loop's bandwidth and peaking and
// the static phase error estimate q0_i / I_I at each N's operating point, the band and VINT that
// the band search gives): a scan of both words at each N for the widest margin to 3 and 8 MHz,
// 2 dB and 150 ps at the three corners at once, then rows near the scan's best that change
// little from one N to the next; the figures by N and corner are in the datasheet:
//
// | N | ICPI | ICPP |
// |---|------|------|
// | 4 |   9  |   8  |
// | 5 |   9  |   8  |
// | 6 |   9  |   9  |
// | 7 |   8  |   9  |
// | 8 |   7  |   9  |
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
            4'd4:    begin icpi = 4'd9;  icpp = 4'd8;  end
            4'd5:    begin icpi = 4'd9;  icpp = 4'd8;  end
            4'd6:    begin icpi = 4'd9;  icpp = 4'd9;  end
            4'd7:    begin icpi = 4'd8;  icpp = 4'd9;  end
            4'd8:    begin icpi = 4'd7;  icpp = 4'd9;  end
            default: begin icpi = 4'd7;  icpp = 4'd9;  end
        endcase
    end
endmodule
