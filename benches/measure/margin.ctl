* worst of a set of margins
.control
* mg: margins (V), one per item, mg_names: the items' names in the same order;
* the figure is the smallest margin (mV), and the item holding it is printed
let mg_n = length(mg)
let mg_k = 0
foreach mg_name $mg_names
  let mg_k = mg_k + 1
end
if mg_k ne mg_n
  echo "Error: margin measure has $&mg_n margins for $&mg_k names"
else
  let mg_w = vecmax(mg) + 1
  set mg_worst = none
  let mg_k = 0
  foreach mg_name $mg_names
    if mg[mg_k] < mg_w
      let mg_w = mg[mg_k]
      set mg_worst = $mg_name
    end
    let mg_k = mg_k + 1
  end
  let mg_mv = 1e3*mg_w
  echo "smallest $figure at $mg_worst"
  echo "$figure = $&mg_mv"
end
.endc
