katydid-quad model, line two-port at f and 3f
* ==============================================================================
* line_ac.sp    TopMetal2 pair in odd mode, far end open and shorted
* ==============================================================================

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param fin=4.8e9
.csparam fin_cs={fin}

* far end open, 1 A into the near end
IOA  OAN OAP dc 0 ac 1
XLO  OAP OAN OBP OBN 0 line_tm2
ROBP OBP 0 1e12
ROBN OBN 0 1e12

* far end shorted through a current meter, 1 A into the near end
ISA  SAN SAP dc 0 ac 1
XLS  SAP SAN SBP SBN 0 line_tm2
VSB  SBP SBN 0
RSBN SBN 0 1e12

.control
set num_threads=1
option sparse
echo "* odd-mode line, far end open and shorted, 1 A in" > line.txt
foreach harmonic 1 3
  let f = fin_cs*$harmonic
  ac lin 1 $&f $&f
  let open_near = v(oap,oan)
  let open_far = v(obp,obn)
  let short_near = v(sap,san)
  let short_far = i(vsb)
  foreach name open_near open_far short_near short_far
    let re = real($name)
    let im = imag($name)
    echo "$name $harmonic $&re $&im" >> line.txt
  end
end
.endc
.end
