/* made-up kit Liberty cut off inside a cell */
library ("test_kit") {
    cell ("test_xor2") {
        area : ;
        pin ("A") {
