// Width of the TDC's raw word, shared by the decoder and the logic top
`define TDC_RAW_W 51
