library ("unclosed") {
    cell ("maj3_1") {
        area : 12.7872;
        pin ("X") {
            direction : "output";
