* vdda at the supply and every node of the list nodes inside the amplifiers' working range
let vdda_mv = 1000*v(vdda)
echo "  vdda at $&vdda_mv mv"
if v(vdda) lt 0.95*$vsupply
  echo "error: vdda sits at $&vdda_mv mv"
  set failed = 1
end
foreach node $nodes
  let level_mv = 1000*v($node)
  echo "  $node at $&level_mv mv"
  if level_mv lt 100*$vsupply
    echo "error: $node sits at $&level_mv mv, off the operating region"
    set failed = 1
  end
  if level_mv gt 900*$vsupply
    echo "error: $node sits at $&level_mv mv, off the operating region"
    set failed = 1
  end
end
