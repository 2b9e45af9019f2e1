// Width of the TDC raw word, shared by the decoder and the logic top
`define TDC_RAW_W 44
