// Source that does not compile, for tests/test_model_sweep.py
module broken;
    wire value = ;
endmodule
