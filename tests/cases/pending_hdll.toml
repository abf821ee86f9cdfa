[[spec]]
name = "nand3_1_settle_ns"
figure = "nand3_1.settle_ns"
max = 2
