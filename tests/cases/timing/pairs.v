// Two register pairs, one in the word-rate group
module rx_logic (ck250, rst_n, d, q);
    input ck250;
    input rst_n;
    input d;
    output q;
    wire first;
    wire second;
    wire folded;
    wire other;

    sg13g2_dfrbpq_1 \lane.lms.first (.CLK(ck250), .D(d), .RESET_B(rst_n), .Q(first));
    sg13g2_dfrbpq_1 \lane.lms.second (.CLK(ck250), .D(first), .RESET_B(rst_n), .Q(second));
    sg13g2_dfrbpq_1 \lane.word[0] (.CLK(ck250), .D(second), .RESET_B(rst_n), .Q(folded));
    sg13g2_dfrbpq_1 \lane.other[0] (.CLK(ck250), .D(folded), .RESET_B(rst_n), .Q(other));
    sg13g2_dfrbpq_1 \lane.other[1] (.CLK(ck250), .D(other), .RESET_B(rst_n), .Q(q));
endmodule
