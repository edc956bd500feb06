* output change per 1% of a current, by a central difference
.control
* sl_vlo, sl_vhi: output at the low and high point (the figure is in their unit); sl_ilo, sl_imid, sl_ihi: the current at the low, middle and high point (A)
if sl_imid = 0
  echo "Error: slope measure has no current at its middle point"
end
let sl_di = (sl_ihi - sl_ilo) / sl_imid
if abs(sl_di) < 1e-3
  echo "Error: slope measure sees the current move by less than 0.1%"
end
let sl_out = (sl_vhi - sl_vlo) / sl_di * 0.01
echo "$figure = $&sl_out"
.endc
