* acquire deck of a test run
.control
foreach level 0.2 0.6 1.0
  tran 1p 10n
end
.endc
