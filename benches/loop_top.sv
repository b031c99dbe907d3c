// Loop co-simulation top
`timescale 1ps/1ps

module loop_top #(
    parameter int PRESET_COARSE = 0,
    parameter int PRESET_FINE = 16,
    parameter int DITHER = 1,
    parameter int TRACKING_GAINS = 0
) (
    input  logic [1:0]  pins_in,
    output logic [31:0] codes_high,
    output logic [31:0] codes_low
);
    // ngspice hands vector bits over most significant first
    logic clk, early;
    assign clk = pins_in[1];
    assign early = pins_in[0];

    logic rst_n = 1'b0;
    logic [2:0] reg_addr = 3'd6;
    logic [15:0] reg_wdata = '0;
    logic reg_write = 1'b0;
    logic [15:0] reg_rdata;
    logic [15:0] coarse_sel;
    logic [34:0] fine_en;
    logic locked, lock_lost, search_failed;

    hibskew_logic logic_core (
        .clk, .rst_n, .early, .coarse_sel, .fine_en, .locked, .lock_lost, .search_failed,
        .reg_addr, .reg_wdata, .reg_write, .reg_rdata
    );

    // code bits leave inverted because kit inverters drive the line pins
    // d_cosim passes only the low 32 bits of a port to ngspice, so the outputs go out as two full
    // 32-bit words, each most significant bit first.
    assign codes_high = {~coarse_sel, ~fine_en[34:19]};
    assign codes_low = {~fine_en[18:0], locked, lock_lost, search_failed, 10'b0};

    // reset, then preset and restart through the register port
    int edge_count = 0;
    int update = -1;
    always @(posedge clk) begin
        edge_count <= edge_count + 1;
        reg_write <= 1'b0;
        reg_addr <= 3'd6;
        case (edge_count)
            1: rst_n <= 1'b1;
            4: begin
                reg_addr <= 3'd4;
                reg_wdata <= 16'((PRESET_FINE << 4) | PRESET_COARSE);
                reg_write <= 1'b1;
            end
            5: if (TRACKING_GAINS != 0) begin
                reg_addr <= 3'd2;
                reg_wdata <= 16'(TRACKING_GAINS);
                reg_write <= 1'b1;
            end
            6: begin
                reg_addr <= 3'd0;
                reg_wdata <= 16'(DITHER | 2 | 4);
                reg_write <= 1'b1;
            end
            default: ;
        endcase
        if (edge_count == 6) update <= 0;
        else if (update >= 0) update <= update + 1;
    end

    // trace one line per update
    int trace;
    initial trace = $fopen("trace.txt", "w");
    always @(posedge clk) begin
        if (update >= 0)
            $fdisplay(trace, "%0d %0t %0d %0d %0d %0b %0b %0b %0b %0d %0d",
                      update, $time, $countones(coarse_sel), 34 - $countones(fine_en),
                      reg_rdata[4:3], early, locked, lock_lost, search_failed,
                      reg_rdata[8:5], reg_rdata[13:9]);
        $fflush(trace);
    end
endmodule
