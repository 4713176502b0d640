// 3-to-8 decoder with enable whose word lines drive heavy loads through instantiated drivers
module decoder_drive (
    input  [2:0] sel,
    input        en,
    output [7:0] word,
    output       upper_n
);
    wire [7:0] word_n;
    wire       en_n;
    wire       match_6_n;

    assign word_n = ~({7'b0, en} << sel);
    assign en_n = ~en;
    assign match_6_n = (sel != 3'd6);

    // Word line drivers
    zs_inv_2 drive_0 (.A(word_n[0]), .Y(word[0]));
    zs_inv_2 drive_1 (.A(word_n[1]), .Y(word[1]));
    zs_inv_4 drive_2 (.A(word_n[2]), .Y(word[2]));
    zs_inv_4 drive_3 (.A(word_n[3]), .Y(word[3]));
    zs_inv_8 drive_4 (.A(word_n[4]), .Y(word[4]));
    zs_inv_8 drive_5 (.A(word_n[5]), .Y(word[5]));
    zs_nor2_2 drive_6 (.A(en_n), .B(match_6_n), .Y(word[6]));
    zs_inv_4 drive_7 (.A(word_n[7]), .Y(word[7]));

    // Upper half selected, active low
    zs_nand2_4 drive_upper (.A(en), .B(sel[2]), .Y(upper_n));
endmodule
