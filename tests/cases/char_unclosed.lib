library ("broken") {
  cell ("INV_T") {
    area : 3.75;
    pin ("Y") {
      direction : output;
      function : "!A";
    }
}
