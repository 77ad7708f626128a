module cal_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic       pre,
    output logic       chop,
    output logic       strobe,
    output logic       sample,
    output logic [6:0] therm,
    output logic [2:0] bin,
    output logic       done,
    output logic       range_err,
    output logic [5:0] code
);

  typedef enum logic [1:0] {
    IDLE,
    SEARCH,
    HOLD
  } state_t;

  localparam logic [2:0] IDLE_LAST = 3'd4;

  state_t     state;
  logic [2:0] phase;
  logic [2:0] bit_index;
  logic       integrate;
  logic       hold;
  logic       precharge_early;
  logic [5:0] decided_code;

  always_comb begin
    decided_code = code;
    decided_code[bit_index] = ~cmp;
  end

  // sequencer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= IDLE;
      phase     <= 3'd0;
      bit_index <= 3'd5;
      code      <= 6'd32;
      integrate <= 1'b0;
      hold      <= 1'b0;
      chop      <= 1'b0;
      strobe    <= 1'b0;
      done      <= 1'b0;
      range_err <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          if (phase == IDLE_LAST) begin
            state <= SEARCH;
            phase <= 3'd0;
          end else begin
            phase <= phase + 3'd1;
          end
        end

        SEARCH: begin
          phase <= phase + 3'd1;
          case (phase)
            3'd1: hold <= 1'b1;
            3'd3: integrate <= 1'b1;
            3'd4: chop <= 1'b1;
            3'd5: strobe <= 1'b1;
            3'd6: begin
              code      <= decided_code;
              integrate <= 1'b0;
              hold      <= 1'b0;
              chop      <= 1'b0;
              strobe    <= 1'b0;
              if (bit_index == 3'd0) begin
                state     <= HOLD;
                done      <= 1'b1;
                range_err <= (decided_code == 6'd0) || (decided_code == 6'd63);
              end
            end
            3'd7: begin
              bit_index <= bit_index - 3'd1;
              code[bit_index - 3'd1] <= 1'b1;
            end
            default: ;
          endcase
        end

        default: ;
      endcase
    end
  end

  // precharge returns half a cycle after the strobe rises
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) precharge_early <= 1'b0;
    else precharge_early <= (state == SEARCH) && (phase == 3'd6);
  end

  assign pre = ~integrate | precharge_early;

  // the sampling network lets go two cycles before the replica, so that the
  // reference capacitors cross over while the precharge still holds the replica
  assign sample = ~hold | precharge_early;

  // dac segments
  for (genvar i = 0; i < 7; i++) begin : segment
    assign therm[i] = code[5:3] > 3'(i);
  end

  assign bin = code[2:0];

endmodule
