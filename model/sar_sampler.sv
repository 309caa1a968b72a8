// ------------------------------------------------------------------------------
// sar_sampler.sv  top-plate sampling of the differential input
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module sar_sampler (
    input  logic samp,
    input  real  vin,
    output real  vheld
);

    initial vheld = 0.0;

    always @(negedge samp)
        vheld = vin;

endmodule
