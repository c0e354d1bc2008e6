library ("two") {
  time_unit : "1ns";
  cell ("a_1") { area : 1; pin ("A") { direction : "input"; clock : "false"; } /* } */
    pin ("Y") { direction : "output"; function : "(!A)"; } }
  cell ("b_1") { area : 2; pin ("S") { direction : "input"; } pin ("Q") { direction : "output"; function : "S"; } }
}
