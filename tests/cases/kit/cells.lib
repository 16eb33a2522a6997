/* kit-cell bench test case: the functions of cells.cdl in Liberty form */
library ("case") {
    cell ("case_inv_1") {
        area : 3.7536;
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            power_down_function : "(!VPWR + VGND)";
        }
    }
    cell ("case_nand2_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
        }
    }
    cell ("case_nofunction_1") {
        pin ("Y") {
            direction : "output";
            power_down_function : "(!VPWR + VGND)";
        }
        pin ("A") {
            direction : "input";
            function : "A";
        }
    }
}
