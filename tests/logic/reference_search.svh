// read-back as the fixed-point values that the search uses
int weight_fx [12];
int bleed_fx;
int pedestal_sum;
int raw_count;

function automatic int signed14(input logic [13:0] value);
  signed14 = $signed(value);
endfunction

task automatic read_back();
  int fraction;
  rsel = 4'd12;
  #1 pedestal_sum = rdata;
  fraction = (-pedestal_sum) & 7;
  for (int k = 0; k < 12; k++) begin
    rsel = 4'(k);
    #1 weight_fx[k] = 8 * signed14(rdata) + fraction;
  end
  rsel = 4'd13;
  #1 bleed_fx = 8 * signed14(rdata) + fraction;
  rsel = 4'd14;
  #1 raw_count = rdata;
  rsel = 4'd0;
endtask

// wide-integer search from the read-back weights
function automatic logic [11:0] reference_search(input int value);
  longint target, sum;
  reference_search = '0;
  if (value == 0) return '0;
  target = longint'(value) * 256 - bleed_fx + (weight_fx[0] >>> 1);
  if (target < 0) target = 0;
  sum = 0;
  for (int k = 11; k >= 0; k--)
    if (sum + weight_fx[k] <= target) begin
      sum += weight_fx[k];
      reference_search[k] = 1'b1;
    end
endfunction
