// A pump table in rtl/ebb_pump_table.sv's form, with words that differ by row and pump.
module ebb_pump_table (input logic [3:0] n, output logic [3:0] icpi, output logic [3:0] icpp);
    always_comb begin
        case (n)
            4'd4:    begin icpi = 4'd9;  icpp = 4'd8;  end
            4'd5:    begin icpi = 4'd10; icpp = 4'd7;  end
            4'd6:    begin icpi = 4'd9;  icpp = 4'd9;  end
            4'd7:    begin icpi = 4'd8;  icpp = 4'd11; end
            4'd8:    begin icpi = 4'd6;  icpp = 4'd0; end
            default: begin icpi = 4'd7;  icpp = 4'd9;  end
        endcase
    end
endmodule
