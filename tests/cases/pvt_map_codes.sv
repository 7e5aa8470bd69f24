  function automatic logic [7:0] codes(input logic [4:0] stages, input logic rail_high);
    case (stages)
      5'd0, 5'd1, 5'd2, 5'd3, 5'd4, 5'd5: codes = {4'd15, 4'd15};
      5'd6:  codes = {4'd11, 4'd11};
      5'd7:  codes = {4'd11, 4'd9};
      5'd8:  codes = rail_high ? {4'd9, 4'd8} : {4'd8, 4'd8};
      5'd9:  codes = rail_high ? {4'd8, 4'd8} : {4'd7, 4'd7};
      5'd10: codes = {4'd7, 4'd7};
      5'd11: codes = rail_high ? {4'd7, 4'd7} : {4'd6, 4'd6};
      5'd12: codes = {4'd6, 4'd6};
      default: codes = rail_high ? {4'd6, 4'd6} : {4'd5, 4'd6};   // 13 to 16
    endcase
  endfunction
