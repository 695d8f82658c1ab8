// hold.h: the hold switch. While hold = 1 a transmission gate of resistance hold.ron joins the
// pump node vctrl to vmid (hold.vmid): a conductance g = 1/Ron and a current g*vmid into vctrl.
#pragma once
#include "params.h"

struct HoldSwitch {
  double ron, vmid;
  explicit HoldSwitch(const Params& p) : ron(p.get("hold.ron")), vmid(p.get("hold.vmid")) {}
  double g(bool hold) const { return hold ? 1.0 / ron : 0.0; }
};
