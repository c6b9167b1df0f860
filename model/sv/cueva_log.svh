// ------------------------------------------------------------------------------
// cueva_log.svh  edges.txt writer for the model testbenches
// ------------------------------------------------------------------------------
// Included inside a testbench module. Each line is a name and a value, and the
// end line closes the file, which tells the reader that the run was complete.

integer file;

initial begin
  file = $fopen("edges.txt", "w");
  if (file == 0) $fatal(1, "can't open edges.txt");
end

task automatic log_value(input string name, input real value);
  $fwrite(file, "%s %.15e\n", name, value);
endtask

task automatic log_end;
  log_value("end", $realtime);
  $fclose(file);
  $finish;
endtask
