module trim_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       bs,
    output logic [4:0] trim,
    output logic       short,
    output logic       done
);

    localparam logic [12:0] SETTLE = 13'd16;
    localparam logic [12:0] LENGTH = 13'd4096;
    localparam logic [12:0] MIDDLE = LENGTH / 2;
    localparam logic [4:0] START_CODE = 5'b10000;
    localparam logic [4:0] TOP_CODE = 5'b11111;

    logic [12:0] cycle;
    logic [12:0] ones;
    logic [12:0] stored;
    logic [4:0] code;
    logic [4:0] trial;
    logic last;

    // count of the present code
    logic final_cycle;
    logic [12:0] total;
    assign final_cycle = cycle == SETTLE + LENGTH - 13'd1;
    assign total = ones + {12'd0, bs};

    // trial decision
    logic keep;
    logic [4:0] kept_code;
    logic [12:0] kept_count;
    assign keep = total > MIDDLE;
    assign kept_code = keep ? trim : code;
    assign kept_count = keep ? total : stored;

    // with no bit kept, the last count runs at 00000 and the stored count is that of 00001, so the
    // two counts swap roles
    logic [12:0] above, below;
    logic [12:0] above_distance, below_distance;
    assign above = code == 5'd0 ? stored : total;
    assign below = code == 5'd0 ? total : stored;
    assign above_distance = above > MIDDLE ? above - MIDDLE : MIDDLE - above;
    assign below_distance = below > MIDDLE ? below - MIDDLE : MIDDLE - below;

    assign short = ~done;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle <= 13'd0;
            ones <= 13'd0;
            stored <= 13'd0;
            code <= 5'd0;
            trial <= START_CODE;
            trim <= START_CODE;
            last <= 1'b0;
            done <= 1'b0;
        end else if (!done) begin
            if (!final_cycle) begin
                cycle <= cycle + 13'd1;
                if (cycle >= SETTLE)
                    ones <= total;
            end else begin
                cycle <= 13'd0;
                ones <= 13'd0;

                if (last) begin
                    trim <= code + {4'd0, above_distance < below_distance};
                    done <= 1'b1;
                end else if (!trial[0]) begin
                    code <= kept_code;
                    stored <= kept_count;
                    trial <= trial >> 1;
                    trim <= kept_code | (trial >> 1);
                end else if (kept_code == TOP_CODE) begin
                    code <= kept_code;
                    trim <= kept_code;
                    done <= 1'b1;
                end else if (kept_code == 5'd0) begin
                    stored <= total;
                    code <= 5'd0;
                    trim <= 5'd0;
                    last <= 1'b1;
                end else begin
                    code <= kept_code;
                    stored <= kept_count;
                    trim <= kept_code + 5'd1;
                    last <= 1'b1;
                end
            end
        end
    end

endmodule
