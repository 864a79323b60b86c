module routed_empty ();
endmodule
