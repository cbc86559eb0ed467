/* made-up kit Liberty for the catalogue tests; only pins, functions and areas are read */
library ("test_kit") {
    cell ("test_xor2") {
        area : 8.7584;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!B) | (!A&B)";
        }
    }
    cell ("test_conb") {
        area : 3.7536;
        pin ("HI") {
            direction : "output";
            function : "1";
        }
        pin ("LO") {
            direction : "output";
            function : "0";
        }
    }
    cell ("test_fa") {
        area : 20.0192;
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("CIN") {
            direction : "input";
        }
        pin ("COUT") {
            direction : "output";
            function : "(A&B) | (A&CIN) | (B&CIN)";
        }
        pin ("SUM") {
            direction : "output";
            function : "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)";
        }
    }
    cell ("test_dff") {
        area : 25.024;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : "input";
        }
        pin ("D") {
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
    cell ("test_no_function") {
        area : 3.7536;
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
        }
    }
    cell ("test_no_area") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
        }
    }
}
