// ==============================================================================
//  gieclk_apb.sv - APB3 register block
// ==============================================================================

module gieclk_apb (
    input  logic               pclk,
    input  logic               presetn,
    input  logic               psel,
    input  logic               penable,
    input  logic               pwrite,
    input  logic [7:0]         paddr,
    input  logic [31:0]        pwdata,
    output logic [31:0]        prdata,
    output logic               pready,
    output logic               pslverr,

    // control
    output logic               enable,
    output logic               standby,
    output logic               spread_en,
    output logic               range_override_en,
    output logic               band_override_en,
    output logic               pump_override_en,
    output logic [2:0]         range_override,
    output logic [4:0]         band_override,
    output logic [4:0]         pump_override,
    output logic [3:0]         m_int,
    output logic [19:0]        m_frac,
    output logic [3:0]         switch_delay,

    // status
    input  logic               locked,
    input  logic               loss,
    input  logic               cal_fail,
    input  logic               end_of_bank,
    input  logic [3:0]         state,
    input  logic [2:0]         range_code,
    input  logic [4:0]         band_code,
    input  logic [4:0]         pump_code,
    input  logic [4:0]         vctrl_code,
    input  logic signed [15:0] cal_difference,
    input  logic [5:0]         band_step,
    input  logic [4:0]         recharge,
    input  logic               handshake_late,
    output logic               loss_sticky,
    output logic               late_sticky
);

    // ------------------------------------------------------------------------
    //  Address map
    // ------------------------------------------------------------------------
    localparam logic [7:0] ADDR_CONTROL  = 8'h00;
    localparam logic [7:0] ADDR_M_INT    = 8'h04;
    localparam logic [7:0] ADDR_M_FRAC   = 8'h08;
    localparam logic [7:0] ADDR_OVERRIDE = 8'h0C;
    localparam logic [7:0] ADDR_DRIFT    = 8'h10;
    localparam logic [7:0] ADDR_STATUS   = 8'h14;
    localparam logic [7:0] ADDR_CODES    = 8'h18;
    localparam logic [7:0] ADDR_CAL_DIFF = 8'h1C;
    localparam logic [7:0] ADDR_STEP     = 8'h20;

    logic access;
    logic write;
    logic mapped;

    assign access = psel && penable;
    assign write  = access && pwrite;
    assign pready = 1'b1;

    always_comb begin
        case (paddr)
            ADDR_CONTROL, ADDR_M_INT, ADDR_M_FRAC, ADDR_OVERRIDE,
            ADDR_DRIFT, ADDR_STATUS, ADDR_CODES, ADDR_CAL_DIFF,
            ADDR_STEP: mapped = 1'b1;
            default:   mapped = 1'b0;
        endcase
    end

    assign pslverr = access && !mapped;

    // ------------------------------------------------------------------------
    //  Writes
    // ------------------------------------------------------------------------
    // enable resets high, so the loop starts at M = 12.0 without software.
    always_ff @(posedge pclk or negedge presetn) begin
        if (!presetn) begin
            enable            <= 1'b1;
            standby           <= 1'b0;
            spread_en         <= 1'b0;
            range_override_en <= 1'b0;
            band_override_en  <= 1'b0;
            pump_override_en  <= 1'b0;
            range_override    <= 3'd3;
            band_override     <= 5'd15;
            pump_override     <= 5'd16;
            m_int             <= 4'd12;
            m_frac            <= '0;
            switch_delay      <= 4'd5;
            loss_sticky       <= 1'b0;
            late_sticky       <= 1'b0;
        end else begin
            if (write) begin
                case (paddr)
                    ADDR_CONTROL: begin
                        enable            <= pwdata[0];
                        standby           <= pwdata[1];
                        spread_en         <= pwdata[2];
                        range_override_en <= pwdata[4];
                        band_override_en  <= pwdata[5];
                        pump_override_en  <= pwdata[6];
                    end
                    ADDR_M_INT:  m_int  <= pwdata[3:0];
                    ADDR_M_FRAC: m_frac <= pwdata[19:0];
                    ADDR_OVERRIDE: begin
                        range_override <= pwdata[2:0];
                        band_override  <= pwdata[12:8];
                        pump_override  <= pwdata[20:16];
                    end
                    ADDR_DRIFT:  switch_delay <= pwdata[11:8];
                    default: ;
                endcase
            end

            // A loss or a late handshake in the same cycle as the clearing write wins.
            if (loss)
                loss_sticky <= 1'b1;
            else if (write && paddr == ADDR_STATUS && pwdata[1])
                loss_sticky <= 1'b0;

            if (handshake_late)
                late_sticky <= 1'b1;
            else if (write && paddr == ADDR_STATUS && pwdata[4])
                late_sticky <= 1'b0;
        end
    end

    // ------------------------------------------------------------------------
    //  Reads
    // ------------------------------------------------------------------------
    always_comb begin
        prdata = '0;
        case (paddr)
            ADDR_CONTROL:  prdata = {25'd0, pump_override_en, band_override_en, range_override_en,
                                     1'b0, spread_en, standby, enable};
            ADDR_M_INT:    prdata = {28'd0, m_int};
            ADDR_M_FRAC:   prdata = {12'd0, m_frac};
            ADDR_OVERRIDE: prdata = {11'd0, pump_override, 3'd0, band_override, 5'd0, range_override};
            ADDR_DRIFT:    prdata = {20'd0, switch_delay, 8'd0};
            ADDR_STATUS:   prdata = {20'd0, state, 3'd0, late_sticky, end_of_bank, cal_fail, loss_sticky, locked};
            ADDR_CODES:    prdata = {3'd0, vctrl_code, 3'd0, pump_code, 3'd0, band_code, 5'd0, range_code};
            ADDR_CAL_DIFF: prdata = 32'(cal_difference);
            ADDR_STEP:     prdata = {19'd0, recharge, 2'd0, band_step};
            default:       prdata = '0;
        endcase
    end

endmodule
