// Counts test-mode oscillation edges over a window of tester-clock cycles and compares the count with a band.
`timescale 1ns / 1ps

module korbist_counter #(
    parameter int WINDOW = 1024,
    parameter int WIDTH = 12,
    parameter int SETTLE = 8
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic             osc,
    input  logic [WIDTH-1:0] band_lo,
    input  logic [WIDTH-1:0] band_hi,
    output logic [WIDTH-1:0] count,
    output logic             pass,
    output logic             done
);

    localparam logic [WIDTH-1:0] FULL = '1;

    typedef enum logic [1:0] {IDLE, OPEN, SETTLING, FINISHED} state_t;

    state_t              state;
    logic [1:0]          start_sync;
    logic                start_seen;
    logic [10:0]         cycles;
    logic                window;
    logic                clear;

    // OSC DOMAIN
    // The edge counter runs on osc itself, gated by a latch that opens while osc is low, so a fast
    // oscillation can't alias into the band as it would when sampled by the tester clock.
    logic                enable_latched;
    logic                osc_gated;
    logic [WIDTH-1:0]    edges;
    logic [WIDTH-1:0]    edges_gray;
    logic [WIDTH-1:0]    edges_next;

    always_latch
        if (!osc)
            enable_latched = window;

    assign osc_gated = osc & enable_latched;
    assign edges_next = (edges == FULL) ? edges : edges + 1'b1;

    always_ff @(posedge osc_gated or posedge clear) begin
        if (clear) begin
            edges      <= '0;
            edges_gray <= '0;
        end else begin
            edges      <= edges_next;
            edges_gray <= edges_next ^ (edges_next >> 1);
        end
    end

    // CLK DOMAIN
    logic [WIDTH-1:0]    gray_meta;
    logic [WIDTH-1:0]    gray_sync;
    logic [WIDTH-1:0]    binary;

    always_comb
        for (int i = 0; i < WIDTH; i++)
            binary[i] = ^(gray_sync >> i);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= edges_gray;
            gray_sync <= gray_meta;
        end
    end

    assign start_seen = start_sync[0] & ~start_sync[1];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            start_sync <= '0;
            cycles     <= '0;
            window     <= 1'b0;
            clear      <= 1'b1;
            count      <= '0;
            pass       <= 1'b0;
            done       <= 1'b0;
        end else begin
            start_sync <= {start_sync[0], start};
            case (state)
                IDLE, FINISHED: begin
                    clear <= 1'b0;
                    if (start_seen) begin
                        state  <= OPEN;
                        clear  <= 1'b1;
                        cycles <= '0;
                        done   <= 1'b0;
                        pass   <= 1'b0;
                    end
                end
                OPEN: begin
                    clear  <= 1'b0;
                    window <= 1'b1;
                    cycles <= cycles + 1'b1;
                    if (cycles == 11'(WINDOW - 1)) begin
                        state  <= SETTLING;
                        window <= 1'b0;
                        cycles <= '0;
                    end
                end
                SETTLING: begin
                    cycles <= cycles + 1'b1;
                    if (cycles == 11'(SETTLE - 1)) begin
                        state <= FINISHED;
                        count <= binary;
                        pass  <= (binary >= band_lo) && (binary <= band_hi);
                        done  <= 1'b1;
                    end
                end
            endcase
        end
    end

endmodule
